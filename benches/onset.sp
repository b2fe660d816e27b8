* nostrum-rail current limit onset bench
.include cells/ldo.spice

VIN vin 0 {vdd}
VREF vref_src 0 {vref}
RREF vref_src vref {rref}
XLDO vin 0 vout vref ldo
RESR vout cout_top {esr}
CL cout_top 0 {cout}
* 1 mA at 0.8 V in a resistor, so that the operating point has no solution with
* MP off, then a current ramped to 30 mA in all; both return through VLOAD
RL vout load 800
IL vout load dc 0 pwl(0 0 5m 29m)
VLOAD load 0 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let vref = v(vref_src)
let vea = v(xldo.xbody.xcore.vea)
let vbias = v(vin) - v(xldo.xbody.xbias.rs)
wrdata op_1m vout vref vea vin vbias

* load ramped from 1 mA past the limit, slowly against the loop; the run stops
* once VOUT is well past the onset, before the sink drags it below ground
stop when v(vout) < 0.6
tran 10u 5m 0 10u
let iload = i(VLOAD)
let vea = v(xldo.xbody.xcore.vea)
wrdata onset iload vout vea
.endc
.end
