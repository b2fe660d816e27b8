* nostrum-rail restart bench, input held where the bias dies, then ramped back in 10 us
.include cells/ldo.spice

VSUP vsup 0 dc {vdd} pwl(0 {hold} 10u {vdd})
RSUP vsup vin 0.1
VREF vref_src 0 {vref}
RREF vref_src vref {rref}
XLDO vin 0 vout vref ldo
RESR vout cout_top {esr}
CL cout_top 0 {cout}
RL vout 0 800

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* operating point at the full input
op
let vref = v(vref_src)
let vea = v(xldo.xbody.xcore.vea)
let vbias = v(vin) - v(xldo.xbody.xbias.rs)
wrdata op_full vout vref vea vin vbias

* from the dead state at the hold level
tran 0.1u 510u 0 1u
let vbias = v(vin) - v(xldo.xbody.xbias.rs)
wrdata restart vout vbias
.endc
.end
