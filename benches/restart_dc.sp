* nostrum-rail restart bench, input swept down until the bias dies
.include cells/ldo.spice

VSUP vin 0 dc 1.32
VREF vref_src 0 {vref}
RREF vref_src vref {rref}
XLDO vin 0 vout vref ldo
RESR vout cout_top {esr}
CL cout_top 0 {cout}
RL vout 0 800

* the default solver: under KLU the sweep's first point at slow_cold came
* only from the transient fallback
.options sparse

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
dc VSUP 1.32 0 -0.01
let vbias = v(vin) - v(xldo.xbody.xbias.rs)
wrdata brownout vin vbias
.endc
.end
