* nostrum-rail start-up bench
.include cells/ldo.spice

VSUP vsup 0 dc {vdd} pwl(0 0 10u {vdd})
RSUP vsup vin 0.1
VREF vref_src 0 {vref}
RREF vref_src vref {rref}
XLDO vin 0 vout vref ldo
RESR vout cout_top {esr}
CL cout_top 0 {cout}
RL vout 0 800

.control
set num_threads=1
set good = 1

* operating point at the full input
op
let verr = v(vout) - v(vref_src)
let vea = v(xldo.xbody.xcore.vea)
let ibias = (v(vin) - v(xldo.xbody.xbias.rs)) / 1.55e6
if abs(verr) > 0.02 | ibias < 25e-9
  set good = 0
end
let ibias_na = ibias * 1e9
set ibias_na = "$&ibias_na"
set v_op = "$&v(vout)"
let vr = v(vin) - v(xldo.xbody.xbias.rs)
set vr_op = "$&vr"
set v_ref = "$&v(vref_src)"

tran 0.1u 1m 0 1u
let dv = abs(v(vout) - $v_op)
let vr = v(vin) - v(xldo.xbody.xbias.rs)
let dvr = abs(vr - $vr_op)
let n = length(time)
let last_out = 0
let last_bias = 0
let i = n - 1
while i > 0
  if last_out = 0 & dv[i] > 0.01 * $v_op
    let last_out = time[i]
  end
  if last_bias = 0 & dvr[i] > 0.01 * $vr_op
    let last_bias = time[i]
  end
  if last_out > 0 & last_bias > 0
    break
  end
  let i = i - 1
end
let v_final = v(vout)[n-1]
let vr_final = vr[n-1]
if abs(v_final - $v_ref) > 0.02 | vr_final < 0.5 * $vr_op
  set good = 0
end
if $good > 0
  let settle_us = last_out * 1e6
  let bias_us = last_bias * 1e6
  echo "ibias_na = $ibias_na"
  echo "settle_us = $&settle_us"
  echo "bias_settle_us = $&bias_us"
else
  echo "guard: the output or the bias did not reach its operating point, no figure"
end
.endc
.end
