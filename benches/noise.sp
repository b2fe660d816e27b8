* nostrum-rail output noise bench
.include cells/ldo.spice

VIN vin 0 {vdd}
VREF vref_src 0 dc {vref} ac 1
RREF vref_src vref {rref}
XLDO vin 0 vout vref ldo
RESR vout cout_top {esr}
CL cout_top 0 {cout}
RL vout 0 800

* ngspice runs no .noise under KLU
.options sparse

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let vref = v(vref_src)
let vea = v(xldo.xbody.xcore.vea)
let vbias = v(vin) - v(xldo.xbody.xbias.rs)
wrdata op_1m vout vref vea vin vbias

* one summary a point keeps every device's contribution in the noise1 plot
noise v(vout) VREF dec 20 10 100k 1
setplot noise1
wrdata noise onoise_spectrum
set filetype=binary
write contributions.raw
setplot noise2
wrdata noise_total onoise_total
.endc
.end
