* ldo_shaper
.subckt ldo_shaper vin vss vea vwell itail bp

* load replica, 1:50
XM29 d29 vea vin vwell sg13_lv_pmos w=6u l=0.13u ng=1
* 1/50 of MP, gated by vea; 20 uA at 1 mA

* bias cap
XM30 itail bp d29 vin sg13_lv_pmos w=300u l=1u ng=30
* cap about 13 uA at tt, 600 squares against the bias diode's 0.5; gate on the
* bias mirror line, so the cap does not move with VIN ripple

* current limit
XM31 nl vea vin vwell sg13_lv_pmos w=0.3u l=0.13u ng=1
* 1/1000 of MP, 12 uA at 12 mA
XM32 nl itail vss vss sg13_lv_nmos w=12u l=2u ng=2
* 0.6x the tail reference: 25 mA into a short at tt, 11 mA at slow_cold
XM33 vin nl vea vss sg13_lv_nmos w=1u l=0.5u ng=1
* pulls vea up past the limit

XCP1 d29 vss cparasitic c=2f
XCP2 nl vss cparasitic c=2f
.ends ldo_shaper
