* ldo_pass
.subckt ldo_pass vin vss vgate vwell vout
XMP vout vgate vin vwell sg13_lv_pmos w=300u l=0.13u ng=60
* 5 mA at V_SD 0.15 V, ss cold; 5 um fingers
XCW vwell vss cparasitic c=250f
* n-well to substrate, estimated
.ends ldo_pass
