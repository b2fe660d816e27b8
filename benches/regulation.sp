* nostrum-rail regulation bench
.include cells/ldo.spice

VIN vin 0 {vdd}
VREF vref_src 0 {vref}
RREF vref_src vref {rref}
XLDO vin 0 vout vref ldo
RESR vout cout_top {esr}
CL cout_top 0 {cout}
IL vout 0 dc 0

.control
set num_threads=1
set good = 1
set err_max = 0
foreach il 0 1u 10u 100u 1m 5m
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
  let err = verr * 1000
  let worst = max($err_max, abs(err))
  set err_max = "$&worst"
  echo "load $il: vout $&v(vout) vea $&vea vgate $&v(xldo.xbody.gate_pass) ibias $&ibias"
  if $il = 0
    set vgate_zero = "$&v(xldo.xbody.gate_pass)"
  end
  if $il = 1m
    set err_1ma = "$&err"
  end
end
if $good > 0
  echo "ibias_na = $ibias_na"
  echo "vgate_zero_v = $vgate_zero"
  echo "err_1ma_mv = $err_1ma"
  echo "err_max_mv = $err_max"
else
  echo "guard: the regulator does not regulate at every load, no figure"
end
.endc
.end
