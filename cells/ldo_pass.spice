* ldo_pass
.subckt ldo_pass vin vss vgate vwell vout
XMP vout vgate vin vwell sg13_lv_pmos w=300u l=0.13u ng=300
* 7.3 mA at V_SG 0.85 V, V_SD 0.15 V, ss -20 C with no well bias (tables);
* g_m/g_ds 7.9 at 1.1 V and 5 mA, ss 85 C
* 1 um fingers, so that every replica is one or more whole fingers of it
XCW vwell vss cparasitic c=250f
* n-well to substrate, estimated
.ends ldo_pass
