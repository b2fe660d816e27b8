* nostrum-rail load step bench
.include cells/ldo.spice

VIN vin 0 {vdd}
VREF vref_src 0 {vref}
RREF vref_src vref {rref}
XLDO vin 0 vout vref ldo
RESR vout cout_top {esr}
CL cout_top 0 {cout}
IL vout 0 dc 100u pwl(0 100u 20u 100u 20.1u 5m)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let vref = v(vref_src)
let vea = v(xldo.xbody.xcore.vea)
let vbias = v(vin) - v(xldo.xbody.xbias.rs)
wrdata op_100u vout vref vea vin vbias
tran 10n 80u 0 20n
wrdata loadstep vout
.endc
.end
