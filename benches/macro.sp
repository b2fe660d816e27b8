* nostrum-rail regulation bench on the drawn macro, flat
.include cells/ldo_top.spice

VIN vin 0 {vdd}
VREF vref_src 0 {vref}
RREF vref_src vref {rref}
XLDO vin 0 vout vref ldo
RESR vout cout_top {esr}
CL cout_top 0 {cout}
IL vout 0 dc 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
foreach il 0 1u 10u 100u 1m 5m
  alter IL dc = $il
  op
  echo "load $il: vout $&v(vout) vea $&v(xldo.xcore.vea) vgate $&v(xldo.vgate)"
  let vref = v(vref_src)
  let vea = v(xldo.xcore.vea)
  let vbias = v(vin) - v(xldo.xbias.rs)
  wrdata op_$il vout vref vea vin vbias
end
.endc
.end
