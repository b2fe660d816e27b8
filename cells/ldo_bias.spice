* ldo_bias: PTAT beta multiplier, about 50 nA a branch
.subckt ldo_bias vin vss ib_ea ib_buf ib_mlg

* PTAT pair, n Ut ln(K) across XR
XM1 vp vp vin vin sg13_lv_pmos w=4u l=8u ng=2
* unit diode, 100 nA/sq, gm/ID 24, area for matching
* Two fingers let the mirror island end on vin. Its 2 um fingers against
* XM2's 4 um ones take the bias 4% down, to 47.7 nA at tt.
XM2 vc vp rs rs sg13_lv_pmos w=32u l=8u ng=8
* K = 8 unit fingers, own n-well on rs
XR vin rs vss rhigh w=0.5u l=474u b=0
* 1.54 MOhm (weff 0.42u), 73 mV at 48 nA; ten straight 47.4 um segments
* joined in Metal1 give the leff of a 46.8 um b=9 PCell

* cascoded NMOS mirror
XM3 na vn vss vss sg13_lv_nmos w=2u l=40u ng=2
* 1 uA/sq, gm/ID 18, Vgs above 4 Ut hot
XM4 vn vn vss vss sg13_lv_nmos w=2u l=40u ng=2
* matched to XM3
XM3C vp vc na vss sg13_lv_nmos w=4u l=8u ng=2
* 100 nA/sq, holds XM3 drain at vn
XM4C vc vc vn vss sg13_lv_nmos w=4u l=8u ng=2
* matched to XM3C

* output mirrors
XM5 ib_ea vp vin vin sg13_lv_pmos w=4u l=8u ng=2
* unit copy of XM1, 0.1 V saturation
XM6 ib_buf vp vin vin sg13_lv_pmos w=4u l=8u ng=2
* unit copy of XM1
XM7 ib_mlg vp vin vin sg13_lv_pmos w=4u l=8u ng=2
* unit copy of XM1

* start-up
XM8 x vp vin vin sg13_lv_pmos w=0.5u l=4u
* quarter copy, pulls x high once the bias runs
XM9 x vss vss vss sg13_lv_nmos w=0.5u l=10u
* gate on source, leak 0.06 nA tt, 1.6 nA ff hot; with vp at vin it
* out-leaks XM8 and pulls x low, which starts the core
XM10 vc x vin vin sg13_lv_pmos w=0.5u l=1u
* kick into the diode stack, microamps
.ends ldo_bias
