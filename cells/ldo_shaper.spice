* ldo_shaper
.subckt ldo_shaper vin vss vea vwell itail

* load replica, 1:50
XM29 d29 vea vin vwell sg13_lv_pmos w=6u l=0.13u ng=1
* 1/50 of MP, gated by vea; 20 uA at 1 mA

* bias cap
XM30 itail vss d29 vin sg13_lv_pmos w=4u l=0.6u ng=1
* saturates near 15 uA with V_SG at VIN

* current limit
XM31 nl vea vin vwell sg13_lv_pmos w=0.3u l=0.13u ng=1
* 1/1000 of MP, 12 uA at 12 mA
XM32 nl itail vss vss sg13_lv_nmos w=32u l=2u ng=4
* 1.6x the tail reference, 12 mA at the 1.0 V cap
XM33 vin nl vea vss sg13_lv_nmos w=1u l=0.5u ng=1
* pulls vea up past the limit

XCP1 d29 vss cparasitic c=2f
XCP2 nl vss cparasitic c=2f
.ends ldo_shaper
