* nostrum-rail open reference bench
.include cells/ldo.spice

VIN vin 0 {vdd}

* reference connected through its source impedance
VREF vref_src 0 {vref}
RREF vref_src vref {rref}
XLDO vin 0 vout vref ldo
RESR vout cout_top {esr}
CL cout_top 0 {cout}
IL vout 0 dc 1m

* a second regulator whose reference pin is left open
XOPEN vin 0 vout_open vref_open ldo
RESRO vout_open cout_open {esr}
CLO cout_open 0 {cout}
ILO vout_open 0 dc 0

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

foreach il 0 1m
  alter ILO dc = $il
  op
  let vpin = v(vref_open)
  let vbias = v(vin) - v(xopen.xbody.xbias.rs)
  wrdata open_$il vout_open vpin vbias
end
.endc
.end
