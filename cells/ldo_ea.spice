* ldo_ea
.subckt ldo_ea vin vss inp inn vea itail
* tail
XMR itail itail vss vss sg13_lv_nmos w=20u l=2u ng=2
* ref diode, 2 u/sq at 20 uA
XMT tail itail_f vss vss sg13_lv_nmos w=50u l=2u ng=5
* 2.5x ref in whole fingers; the tail's current density at 5 mA sets the amplifier's bandwidth

* tail gate filter
XRT itail itail_f vss rhigh w=0.5u l=300u b=0
* about 1 MOhm, no DC current
XCF itail_f vss cap_cmim w=37u l=37u
* 2 pF, 2 us keeps the load-tracking bias loop below the main loop

* input pair
XM1 da inp tail vss sg13_lv_nmos w=40u l=0.35u ng=4
* 14 um2 for 1 mV sigma; short L lifts V_GS, so the pair keeps its V_DS at 1.0 V
XM2 db inn tail vss sg13_lv_nmos w=40u l=0.35u ng=4
* matches XM1
XMD1 tail vss tail vss sg13_lv_nmos w=10u l=0.35u ng=1
XMD2 tail vss tail vss sg13_lv_nmos w=10u l=0.35u ng=1
* end dummies, sharing the pair's outer tail diffusions

* loads, diode and cross-coupled
XM3 da da vin vin sg13_lv_pmos w=14u l=0.25u ng=14
* 0.2 u/sq with XM3X, short for light da
XM3X da db vin vin sg13_lv_pmos w=13u l=0.25u ng=13
* cross, k = 13/14
XM4 db db vin vin sg13_lv_pmos w=14u l=0.25u ng=14
* matches XM3
XM4X db da vin vin sg13_lv_pmos w=13u l=0.25u ng=13
* matches XM3X
XMD3 da vin da vin sg13_lv_pmos w=1u l=0.25u ng=1
XMD4 db vin db vin sg13_lv_pmos w=1u l=0.25u ng=1
* end dummies on the quad's outer drains, one a side

* output mirrors
XM5 vea da vin vin sg13_lv_pmos w=14u l=0.25u ng=14
* B = 14/27, gm/ID 22, short drain
XM6 dn db vin vin sg13_lv_pmos w=14u l=0.25u ng=14
* matches XM5
XM7 dn dn vss vss sg13_lv_nmos w=12u l=1u ng=4
* 0.8 u/sq at 10 uA, L for r_o
XM8 vea dn vss vss sg13_lv_nmos w=9u l=1u ng=3
* 3/4 of XM7, centres offset

* C_EA at vea, tt; gates from the tables at V_SG 0.45 V
*   XM5 drain                  7 fF, plus its Miller share into da
*   XM8 drain                  7 fF
*   buffer input M15, 4 x 1/0.13  4.8 fF
*   buffer replica M11, 1/0.13    1.2 fF
*   shaper replica M29, 6 x 1/0.13  7.2 fF
*   limit replica M31, 1/0.13     1.2 fF
*   limit pull-up M38 drain    0.5 fF
*   limit Miller cap XCC       6 fF
*   wire, extracted core       24 fF, with XCC's plate and leads
*   sum 59 fF; the margins run puts 30 fF of wire here, three times the estimate
.ends ldo_ea
