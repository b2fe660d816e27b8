* nostrum-rail reference pin bench
.include cells/ldo.spice

VIN vin 0 {vdd}

* reference connected through its source impedance
VREF vref_src 0 {vref}
RREF vref_src vref {rref}
XLDO vin 0 vout vref ldo
RESR vout cout_top {esr}
CL cout_top 0 {cout}
* 1 mA in a resistor, which leaves the solver no state with the output below ground
RL vout 0 800

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let ref_drop = v(vref_src) - v(vref)
wrdata pin ref_drop
let vref = v(vref_src)
let vea = v(xldo.xbody.xcore.vea)
let vbias = v(vin) - v(xldo.xbody.xbias.rs)
wrdata op_1m vout vref vea vin vbias

.endc
.end
