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
set good = 1
op
let verr = v(vout) - v(vref_src)
let vea = v(xldo.xbody.xcore.vea)
let ibias = (v(vin) - v(xldo.xbody.xbias.rs)) / 1.55e6
if abs(verr) > 0.02 | vea < 0.02 | vea > v(vin) - 0.02 | ibias < 25e-9
  set good = 0
end
let ibias_na = ibias * 1e9
set ibias_na = "$&ibias_na"
set v_ref = "$&v(vref_src)"
tran 10n 80u 0 20n
meas tran v_before find v(vout) at=19.9u
meas tran v_min min v(vout) from=20u to=80u
meas tran v_end find v(vout) at=80u
let undershoot = (v_before - v_min) * 1000
let after = (v_end - $v_ref) * 1000
if abs(after) > 20
  set good = 0
end
if $good > 0
  echo "ibias_na = $ibias_na"
  echo "vout_after_mv = $&after"
  echo "undershoot_mv = $&undershoot"
else
  echo "guard: no regulation at 100 uA or after the step, no figure"
end
.endc
.end
