* nostrum-rail buffer inner loop bench
.include cells/ldo_buffer.spice

VIN vin 0 {vdd}
XBIAS vin 0 ib_ea ib_buf ib_mlg ldo_bias
XBUF vin 0 vea vgate vwell ib_buf na fb ldo_buffer_open
XPASS vin 0 vgate vwell vout ldo_pass
XMLG vin 0 vout ib_mlg ldo_mlg

* the bias outputs that feed the amplifier, with their diodes
XDEA ib_ea ib_ea 0 0 sg13_lv_nmos w=20u l=2u ng=2

* output capacitor and load
RESR vout cout_top {esr}
CL cout_top 0 {cout}
IL vout 0 dc 0

* slow servo in place of the amplifier holds VOUT at VREF; open in .ac
VREFP vref_src 0 {vref}
BSERVO 0 vs i = 1e-6 * (v(vout) - v(vref_src))
RSERVO vs 0 1e9
CSERVO vs 0 1
BVEA vea 0 v = max(0, min(v(vin), v(vs)))
.nodeset v(vs)=0.9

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
  echo "load $il: vea $&v(vea) vgate $&v(vgate) vwell $&v(vwell) A $&v(na)"
  let vref = v(vref_src)
  let vbias = v(vin) - v(xbias.rs)
  wrdata op_$il vout vref vea vin vbias
  ac dec 20 1 1g
  let t = -v(na) / v(fb)
  let t_re = real(t)
  let t_im = imag(t)
  wrdata inner_$il t_re t_im
end
.endc
.end
