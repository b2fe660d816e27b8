* ldo_core
.include ldo_ea.spice
.include ldo_shaper.spice
.include ldo_buffer.spice

.subckt ldo_core vin vss vout vref ib_ea ib_buf vgate vwell
XEA vin vss vout vref vea itail ldo_ea
XSH vin vss vea vwell itail ib_ea ldo_shaper
XBUF vin vss vea vgate vwell ib_buf ldo_buffer
.ends ldo_core
