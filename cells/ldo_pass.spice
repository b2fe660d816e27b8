* ldo_pass
.subckt ldo_pass vin vss vgate vwell vout
XMP vout vgate vin vwell sg13_lv_pmos w=300u l=0.13u ng=300
* 7.3 mA at V_SG 0.85 V, V_SD 0.15 V, ss -20 C with no well bias (tables);
* g_m/g_ds 7.9 at 1.1 V and 5 mA, ss 85 C
* 1 um fingers, so that every replica is one or more whole fingers of it; the
* tables use 5 um fingers, and 1 um fingers carry 1% more at V_SG 0.85 V and 4%
* less at 0.45 V (tt, a single-device deck)
.ends ldo_pass
