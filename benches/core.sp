* nostrum-rail core bench: buffer follower offset with the real neighbours
.include cells/ldo_bias.spice
.include cells/ldo_core.spice
.include cells/ldo_pass.spice
.include cells/ldo_mlg.spice

VIN vin 0 {vdd}
VREF vref_src 0 {vref}
RREF vref_src vref {rref}
XBIAS vin 0 ib_ea ib_buf ib_mlg ldo_bias
XCORE vin 0 vout vref ib_ea ib_buf vgate vwell ldo_core
XPASS vin 0 vgate vwell vout ldo_pass
XMLG vin 0 vout ib_mlg ldo_mlg
RESR vout cout_top {esr}
CL cout_top 0 {cout}
IL vout 0 dc 0

.control
set num_threads=1
let worst = 0
foreach il 1m 2m 5m
  alter IL dc = $il
  op
  let offset = 1000 * (v(vgate) - v(xcore.vea))
  echo "load $il: offset $&offset mV, vout $&v(vout), vea $&v(xcore.vea), vwell $&v(vwell)"
  if abs(offset) > abs(worst)
    let worst = offset
  end
end
echo "follower_offset_mv = $&worst"
.endc
.end
