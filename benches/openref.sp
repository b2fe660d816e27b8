* nostrum-rail open reference bench
.include cells/ldo.spice

* reference pin left open, held only by the chip's own sink
VIN vin 0 dc {vdd} pwl(0 0 10u {vdd})
XLDO vin 0 vout vref_open ldo
RESR vout cout_top {esr}
CL cout_top 0 {cout}
RL vout 0 800

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* 1 mA in a resistor
op
let vout_open = v(vout)
let vpin = v(vref_open)
let vbias = v(vin) - v(xldo.xbody.xbias.rs)
wrdata open_1m vout_open vpin vbias

* Zero load from a 10 us ramp, run until it settles. At slow_cold no solver
* reaches this operating point, and on 1 uF the sub-nA currents that set it
* take minutes, so the output carries 1 nF here: the state is a DC one and
* does not depend on the capacitor.
alter RL r = 1e12
alter CL c = 1n
tran 10u 3 0 10m
let vout_open = v(vout)
let vpin = v(vref_open)
let vbias = v(vin) - v(xldo.xbody.xbias.rs)
wrdata open_0 vout_open vpin vbias
.endc
.end
