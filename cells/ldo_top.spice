* ldo as drawn: the four leaves joined, without the estimated wire loads, for the
* macro's own checks; the sense line is one net with VOUT
.include ldo_bias.spice
.include ldo_core.spice
.include ldo_pass.spice
.include ldo_mlg.spice

.subckt ldo VIN VSS VOUT VREF
XBIAS VIN VSS ib_ea ib_buf ib_mlg ldo_bias
XCORE VIN VSS VOUT VREF ib_ea ib_buf vgate vwell VSS ldo_core
XPASS VIN VSS vgate vwell VOUT ldo_pass
XMLG VIN VSS VOUT ib_mlg ldo_mlg
.ends ldo
