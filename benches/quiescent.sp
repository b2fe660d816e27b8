* nostrum-rail quiescent current bench
.include cells/ldo.spice

VIN vin 0 {vdd}
VREF vref_src 0 {vref}
RREF vref_src vref {rref}
XLDO vin 0 vout vref ldo
RESR vout cout_top {esr}
CL cout_top 0 {cout}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let vref = v(vref_src)
let vea = v(xldo.xbody.xcore.vea)
let vbias = v(vin) - v(xldo.xbody.xbias.rs)
wrdata op_0 vout vref vea vin vbias

* transient from the zero-load operating point
tran 10u 2m 0 10u
let i_in = i(VIN)
wrdata quiescent i_in vout
.endc
.end
