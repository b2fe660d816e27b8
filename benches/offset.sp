* nostrum-rail output error bench
.include cells/ldo.spice

VIN vin 0 {vdd}
VREF vref_src 0 {vref}
RREF vref_src vref {rref}
XLDO vin 0 vout vref ldo
RESR vout cout_top {esr}
CL cout_top 0 {cout}
IL vout 0 dc 1m

.control
set num_threads=1
set good = 1
op
let verr = v(vout) - v(vref_src)
let vea = v(xldo.xbody.xcore.vea)
let ibias = (v(vin) - v(xldo.xbody.xbias.rs)) / 1.55e6
if abs(verr) > 0.05 | vea < 0.02 | vea > v(vin) - 0.02 | ibias < 25e-9
  set good = 0
end
let ibias_na = ibias * 1e9
set ibias_na = "$&ibias_na"
let err_mv = verr * 1000
if $good > 0
  echo "ibias_na = $ibias_na"
  echo "vout_err_mv = $&err_mv"
else
  echo "guard: no regulation at 1 mA, no figure"
end
.endc
.end
