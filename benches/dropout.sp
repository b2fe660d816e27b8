* nostrum-rail dropout bench
.include cells/ldo.spice

VIN vin 0 1.2
VREF vref_src 0 {vref}
RREF vref_src vref {rref}
XLDO vin 0 vout vref ldo
RESR vout cout_top {esr}
CL cout_top 0 {cout}
IL vout 0 dc 1m

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let vref = v(vref_src)
let vea = v(xldo.xbody.xcore.vea)
let vbias = v(vin) - v(xldo.xbody.xbias.rs)
wrdata op_high vout vref vea vin vbias

alter VIN dc = 1.0
alter IL dc = 5m
op
let vref = v(vref_src)
let vea = v(xldo.xbody.xcore.vea)
let vbias = v(vin) - v(xldo.xbody.xbias.rs)
wrdata op_low vout vref vea vin vbias
echo "gate at 1.0 V and 5 mA: $&v(xldo.xbody.gate_pass) V"
.endc
.end
