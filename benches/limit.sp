* nostrum-rail current limit bench
.include cells/ldo.spice

VIN vin 0 {vdd}
VREF vref_src 0 {vref}
RREF vref_src vref {rref}
XLDO vin 0 vout vref ldo
RESR vout cout_top {esr}
CL cout_top 0 {cout}
RL vout 0 800

* output shorted at 20 us through 10 mOhm
VSHORT ctl 0 dc 0 pwl(0 0 20u 0 20.1u 1)
SSHORT vout short ctl 0 short_switch
VISHORT short 0 0
.model short_switch sw vt=0.5 vh=0.1 ron=0.01 roff=1g

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let vref = v(vref_src)
let vea = v(xldo.xbody.xcore.vea)
let vbias = v(vin) - v(xldo.xbody.xbias.rs)
wrdata op_1m vout vref vea vin vbias

tran 20n 120u 0 50n
let i_short = i(VISHORT)
let i_in = -i(VIN)
wrdata limit i_short i_in
.endc
.end
