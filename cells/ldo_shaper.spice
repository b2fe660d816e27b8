* ldo_shaper
.subckt ldo_shaper vin vss vea vwell itail ib

* local cap line, kept off the bias core
XM34 ib ib vss vss sg13_lv_nmos w=2u l=8u ng=1
* diode for ib_ea, 50 nA
XM35 pl ib vss vss sg13_lv_nmos w=1u l=8u ng=1
* 1:2 into the line's diode; DIBL at its high drain lifts it to about 30 nA
XM36 pl pl vin vin sg13_lv_pmos w=1u l=1u ng=1
* line diode; L of M30
XM37 itail pl vin vin sg13_lv_pmos w=1u l=1u ng=1
* I_BL into the tail reference, as the line

* load replica, 1:50
XM29 d29 vea vin vwell sg13_lv_pmos w=6u l=0.13u ng=6
* 1/50 of MP, gated by vea; capped by M30 from about 1 mA up

* bias cap
XM30 itail pl d29 vin sg13_lv_pmos w=600u l=1u ng=60
* caps the share near 10 uA at tt (tail 17 uA); its gate follows VIN, so ripple does not
* move it. Its large gate kicks the line as d29 swings, which is why the line
* is a local one and not the bias core's mirror line.

* current limit
XM31 nl vea vin vwell sg13_lv_pmos w=0.3u l=0.13u ng=1
* 1/1000 of MP, 12 uA at 12 mA
XM32 nl itail vss vss sg13_lv_nmos w=24u l=2u ng=4
* 1.2x the tail reference: 11 mA into a short at slow_cold, so that the
* limit stays clear of the 5 mA load there
XM33 vin nl vea vss sg13_lv_nmos w=1u l=0.5u ng=1
* pulls vea up past the limit
.ends ldo_shaper
