* nostrum-rail supply ripple bench
.include cells/ldo.spice

VSUP vsup 0 dc {vdd} sin({vdd} 25m 50k)
RSUP vsup vin 0.1
VREF vref_src 0 {vref}
RREF vref_src vref {rref}
XLDO vin 0 vout vref ldo
RESR vout cout_top {esr}
CL cout_top 0 {cout}
IL vout 0 dc 10u

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
foreach il 10u 5m
  alter IL dc = $il
  op
  let vref = v(vref_src)
  let vea = v(xldo.xbody.xcore.vea)
  let vbias = v(vin) - v(xldo.xbody.xbias.rs)
  wrdata op_$il vout vref vea vin vbias
  tran 0.2u 160u 0 0.2u
  wrdata ripple_$il vin vout
end
.endc
.end
