* nostrum-rail loop stability bench
.include cells/ldo.spice

VIN vin 0 dc {vdd} ac 0
VREF vref_src 0 {vref}
RREF vref_src vref {rref}
XLDO vin 0 vout vref fb ldo_body
RESR vout cout_top {esr}
CL cout_top 0 {cout}
IL vout 0 dc 0

* loop opened at the amplifier's feedback gate
XRS vout vsense Rparasitic r=10
LBRK vsense fb 1G
CBRK fb vinj 1
VINJ vinj 0 dc 0 ac 1

* default solver, Newton from near regulation: with stepping alone, or
* under KLU, zero load at slow_cold fell to the transient fallback
.options sparse
.nodeset v(vout)={vref} v(fb)={vref} v(xldo.xcore.vea)={vdd-0.37}
.nodeset v(xldo.gate_core)={vdd-0.35} v(xldo.well_core)={vdd}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* each ac run keeps its operating point as the plot before it
option keepopinfo
foreach il 0 1u 10u 100u 1m 5m
  alter IL dc = $il
  ac dec 20 0.01 100meg
  let t = -v(vsense) / v(fb)
  let t_re = real(t)
  let t_im = imag(t)
  let h_buf = mag(v(xldo.well_core) / v(xldo.xcore.vea))
  let h_ea = mag(v(xldo.xcore.vea) / v(fb))
  wrdata loop_$il t_re t_im h_buf h_ea
  * the ac run's own operating point
  setplot previous
  let vref = v(vref_src)
  let vea = v(xldo.xcore.vea)
  let vbias = v(vin) - v(xldo.xbias.rs)
  wrdata op_$il vout vref vea vin vbias

  * supply to amplifier output, both inputs held
  if $il = 5m
    alter VINJ ac = 0
    alter VIN ac = 1
    ac dec 10 0.01 1k
    let alpha = real(v(xldo.xcore.vea))
    wrdata alpha_$il alpha
    alter VINJ ac = 1
    alter VIN ac = 0
  end
end
.endc
.end
