* two small cells for the budget's reader
.subckt ldo_small vin vss a b
XM1 a b vss vss sg13_lv_nmos w=40u l=0.35u ng=4
* a comment line
XM2 a a vin vin sg13_lv_pmos w=14u l=0.25u ng=14
XR a b vss rhigh w=0.5u l=46.8u b=9
XC a vss cparasitic c=5f
.ends ldo_small

.subckt ldo_garbled vin vss a
XM1 a a vss vss sg13_lv_nmos w=four l=0.35u
.ends ldo_garbled
