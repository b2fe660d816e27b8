* nostrum-rail core bench: buffer follower offset with the real neighbours
.include cells/ldo_bias.spice
.include cells/ldo_core.spice
.include cells/ldo_pass.spice
.include cells/ldo_mlg.spice

VIN vin 0 {vdd}
VREF vref_src 0 {vref}
RREF vref_src vref {rref}
XBIAS vin 0 ib_ea ib_buf ib_mlg ldo_bias
XCORE vin 0 vout vref ib_ea ib_buf vgate vwell 0 ldo_core
XPASS vin 0 vgate vwell vout ldo_pass
XMLG vin 0 vout ib_mlg ldo_mlg
RESR vout cout_top {esr}
CL cout_top 0 {cout}
IL vout 0 dc 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
foreach il 1m 2m 5m
  alter IL dc = $il
  op
  let vref = v(vref_src)
  let vea = v(xcore.vea)
  let vbias = v(vin) - v(xbias.rs)
  wrdata op_$il vout vref vea vin vbias
  let offset = v(vgate) - v(xcore.vea)
  wrdata follower_$il offset
end
.endc
.end
