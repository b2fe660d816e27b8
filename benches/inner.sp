* nostrum-rail buffer inner loop bench
.include cells/ldo.spice

VIN vin 0 {vdd}
VREF vref_src 0 {vref}
RREF vref_src vref {rref}
XLDO vin 0 vout vref sense na fb ldo_body_open
RESR vout cout_top {esr}
CL cout_top 0 {cout}
IL vout 0 dc 0

* the default solver: under KLU the operating point at slow_cold came
* only from the transient fallback
.options sparse

* main loop closed at DC only
* The amplifier's input is left on its own capacitance above a few tens of Hz.
* A 1 F hold to ground there made the AC solution noise at light load.
XRS vout vsense Rparasitic r=10
LDC vsense sense 1G

* inner loop opened at the feedback device's gate
LBRK na fb 1G
CBRK fb vinj 1
VINJ vinj 0 dc 0 ac 1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
foreach il 0 1u 10u 100u 1m 5m
  alter IL dc = $il
  op
  echo "load $il: vout $&v(vout) vea $&v(xldo.xcore.vea) vgate $&v(xldo.gate_core) vwell $&v(xldo.well_core) A $&v(na)"
  let vref = v(vref_src)
  let vea = v(xldo.xcore.vea)
  let vbias = v(vin) - v(xldo.xbias.rs)
  wrdata op_$il vout vref vea vin vbias
  ac dec 20 1 1g
  let t = -v(na) / v(fb)
  let t_re = real(t)
  let t_im = imag(t)
  wrdata inner_$il t_re t_im
end
.endc
.end
