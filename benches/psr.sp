* nostrum-rail supply rejection bench
.include cells/ldo.spice

VIN vin 0 dc {vdd} ac 1
VREF vref_src 0 {vref}
RREF vref_src vref {rref}
XLDO vin 0 vout vref ldo
RESR vout cout_top {esr}
CL cout_top 0 {cout}
IL vout 0 dc 0

.control
set num_threads=1
set good = 1
set psr_min = 1000
set psr_1meg = 1000
foreach il 10u 100u 1m 5m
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
  ac dec 10 0.1 50k
  let low = vecmin(-db(v(vout)))
  let worst_low = min($psr_min, low)
  set psr_min = "$&worst_low"
  set low = "$&low"
  ac lin 1 1meg 1meg
  let high = vecmin(-db(v(vout)))
  let worst_high = min($psr_1meg, high)
  set psr_1meg = "$&worst_high"
  echo "load $il: psr to 50 kHz $low dB, at 1 MHz $&high dB"
end
if $good > 0
  echo "ibias_na = $ibias_na"
  echo "psr_min_db = $psr_min"
  echo "psr_1meg_db = $psr_1meg"
else
  echo "guard: the regulator does not regulate at every load, no figure"
end
.endc
.end
