* two copies of the pass cell
.subckt ldo_pass vin vss vgate vwell vout
XMP vout vgate vin vwell sg13_lv_pmos w=300u l=0.13u ng=300
.ends ldo_pass
.subckt ldo_pass vin vss vgate vwell vout
XMP vout vgate vin vwell sg13_lv_pmos w=300u l=0.13u ng=300
.ends ldo_pass
