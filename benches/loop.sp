* nostrum-rail loop stability bench
.include cells/ldo.spice

VIN vin 0 {vdd}
VREF vref_src 0 {vref}
RREF vref_src vref {rref}
XLDO vin 0 vout vref fb ldo_body
RESR vout cout_top {esr}
CL cout_top 0 {cout}
IL vout 0 dc 0

* Where the well is pinned at VIN (light load, the feedback device in triode,
* DC gain of vwell over vea under 0.1) the inner loop is open, and the peak is
* taken against the follower's ideal gain of 1 instead of that near-zero DC gain.

* loop opened at the amplifier's feedback gate
XRS vout vsense Rparasitic r=10
LBRK vsense fb 1G
CBRK fb vinj 1
VINJ vinj 0 dc 0 ac 1

.control
set num_threads=1
set good = 1
set pm_min = 1000
set peak_max = -1000
set sign_all = 1
foreach il 0 1u 10u 100u 1m 5m
  alter IL dc = $il
  op
  let verr = v(vout) - v(vref_src)
  let vea = v(xldo.xcore.vea)
  let ibias = (v(vin) - v(xldo.xbias.rs)) / 1.55e6
  if abs(verr) > 0.02 | vea < 0.02 | vea > v(vin) - 0.02 | ibias < 25e-9
    set good = 0
  end
  let ibias_na = ibias * 1e9
  set ibias_na = "$&ibias_na"
  ac dec 20 0.01 100meg
  let t = -v(vsense) / v(fb)
  let mag = db(t)
  let ph = 180 / pi * cph(t)
  let n = length(mag)
  let pm_here = 1000
  let i = 1
  while i < n
    if mag[i-1] >= 0 & mag[i] < 0
      let p = ph[i-1] + (ph[i] - ph[i-1]) * mag[i-1] / (mag[i-1] - mag[i])
      let pm_here = min(pm_here, 180 + p)
    end
    let i = i + 1
  end
  let hbuf = mag(v(xldo.well_core) / v(xldo.xcore.vea))
  let h_ref = hbuf[0]
  if h_ref < 0.1
    let h_ref = 1
  end
  let peak = db(vecmax(hbuf) / h_ref)
  let dc_sign = real(t[0]) gt 0
  echo "load $il: pm $&pm_here deg, buffer peak $&peak dB, dc sign $&dc_sign"
  let worst_pm = min($pm_min, pm_here)
  let worst_peak = max($peak_max, peak)
  let sign_now = min($sign_all, dc_sign)
  set pm_min = "$&worst_pm"
  set peak_max = "$&worst_peak"
  set sign_all = "$&sign_now"
end
if $pm_min > 999
  set good = 0
end
if $good > 0
  echo "ibias_na = $ibias_na"
  echo "loop_dc_sign = $sign_all"
  echo "pm_min_deg = $pm_min"
  echo "buf_peak_db = $peak_max"
else
  echo "guard: no regulation or no unity-gain crossing at some load, no figure"
end
.endc
.end
