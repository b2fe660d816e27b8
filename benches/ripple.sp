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
set good = 1
set psr_tran = 1000
foreach il 10u 5m
  alter IL dc = $il
  op
  let verr = v(vout) - v(vref_src)
  let vea = v(xldo.xbody.xcore.vea)
  let ibias = (v(vin) - v(xldo.xbody.xbias.rs)) / 1.55e6
  if abs(verr) > 0.02 | vea < 0.02 | vea > v(vin) - 0.02 | ibias < 25e-9
    set good = 0
  end
  let ibias_na = ibias * 1e9
  set ibias_na = "$&ibias_na"
  tran 0.2u 300u 0 0.2u
  meas tran in_pp pp v(vin) from=260u to=300u
  meas tran out_pp pp v(vout) from=260u to=300u
  let psr_here = 20 * log10(in_pp / out_pp)
  echo "load $il: ripple in $&in_pp V, out $&out_pp V, $&psr_here dB"
  let worst = min($psr_tran, psr_here)
  set psr_tran = "$&worst"
  if $il = 10u
    set psr_light = "$&psr_here"
  end
  if $il = 5m
    set psr_heavy = "$&psr_here"
  end
  destroy all
end
if $good > 0
  echo "ibias_na = $ibias_na"
  echo "psr_tran_10ua_db = $psr_light"
  echo "psr_tran_5ma_db = $psr_heavy"
  echo "psr_tran_db = $psr_tran"
else
  echo "guard: no regulation at 10 uA or 5 mA, no figure"
end
.endc
.end
