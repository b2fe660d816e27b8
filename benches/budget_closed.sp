* nostrum-rail error budget bench, closed loop
.include cells/ldo.spice

VIN vin 0 dc {vdd} ac 1
VREF vref_src 0 {vref}
RREF vref_src vref {rref}
XLDO vin 0 vout vref ldo
RESR vout cout_top {esr}
CL cout_top 0 {cout}
* 1 mA at 0.8 V; an ideal 1 mA sink leaves the solver a second solution with MP
* off, where it spends a minute, so every load here is a resistor
RL vout 0 800

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save vin vout vref_src xldo.xbody.xcore.vea xldo.xbody.well_pass xldo.xbody.xbias.rs

* output error and rejection at 1 mA, then rejection at 5 mA, at the corner's input
foreach rl 800 160
  alter RL = $rl
  op
  let vref = v(vref_src)
  let vea = v(xldo.xbody.xcore.vea)
  let vbias = v(vin) - v(xldo.xbody.xbias.rs)
  wrdata op_psr_$rl vout vref vea vin vbias
  ac dec 1 1 10k
  let h_out = mag(v(vout))
  wrdata psr_$rl h_out
end

* dropout, 1.2 V and 1 mA against 1.0 V and 5 mA
alter VIN dc = 1.2
alter RL = 800
op
let vref = v(vref_src)
let vea = v(xldo.xbody.xcore.vea)
let vbias = v(vin) - v(xldo.xbody.xbias.rs)
let vsb = v(vin) - v(xldo.xbody.well_pass)
wrdata op_high vout vref vea vin vbias vsb
alter VIN dc = 1.0
alter RL = 160
op
let vref = v(vref_src)
let vea = v(xldo.xbody.xcore.vea)
let vbias = v(vin) - v(xldo.xbody.xbias.rs)
let vsb = v(vin) - v(xldo.xbody.well_pass)
wrdata op_low vout vref vea vin vbias vsb
.endc
.end
