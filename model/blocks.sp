* nostrum-rail model blocks: amplifier and buffer with their real loads
.include cells/ldo.spice

* the loop opened at the amplifier's feedback gate, as in the loop bench, and
* the output held by a large capacitor, so that the operating point is the
* regulator's own and the output barely moves in .ac
VIN vin 0 dc 1.1 ac 0
VREF vref_src 0 {vref} ac 0
RREF vref_src vref_feed {rref}
VREFI vref_feed vref 0
XLDO vin 0 vout vref fb ldo_body
CHOLD vout 0 1
IL vout 0 dc 0
RSHORT vout 0 1e12
XRS vout vsense Rparasitic r=10
LBRK vsense fb 1G
CBRK fb vinj 1
VINJ vinj vstep dc 0 ac 0
* a 100 mV fall of the sense input for the amplifier's slew at zero load
VSTEP vstep 0 dc 0 pwl(0 0 0.2u 0 0.21u -0.1)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* each .ac keeps its operating point as the plot before it
option keepopinfo
* points
.endc
.end
