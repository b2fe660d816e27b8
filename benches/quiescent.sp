* nostrum-rail quiescent current bench
.include cells/ldo.spice

VIN vin 0 {vdd}
VREF vref_src 0 {vref}
RREF vref_src vref {rref}
XLDO vin 0 vout vref ldo
RESR vout cout_top {esr}
CL cout_top 0 {cout}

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

* transient from the zero-load operating point
tran 10u 2m 0 10u
meas tran iq avg i(VIN) from=1m to=2m
meas tran v_start find v(vout) at=1m
meas tran v_end find v(vout) at=2m
let dvdt = (v_end - v_start) / 1e-3
let iq_ua = -iq * 1e6
let cap_ua = 1e-6 * dvdt * 1e6
if abs(cap_ua) > 0.01 * iq_ua
  set good = 0
end
if $good > 0
  echo "ibias_na = $ibias_na"
  echo "dvdt_mv_per_ms = $&dvdt"
  echo "iq_ua = $&iq_ua"
else
  echo "guard: no regulation at zero load or VOUT still moving, no figure"
end
.endc
.end
