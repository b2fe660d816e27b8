* nostrum-rail model blocks: amplifier and buffer with their real loads
.include cells/ldo.spice

* the loop opened at the amplifier's feedback gate, as in the loop bench, and
* the output held by a large capacitor, so that the operating point is the
* regulator's own and the output barely moves in .ac
VIN vin 0 dc {vdd} ac 0
VREF vref_src 0 {vref}
RREF vref_src vref {rref}
XLDO vin 0 vout vref fb ldo_body
CHOLD vout 0 1
IL vout 0 dc 0
RSHORT vout 0 1e12
XRS vout vsense Rparasitic r=10
LBRK vsense fb 1G
CBRK fb vinj 1
VINJ vinj 0 dc 0 ac 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
foreach il 0 1u 10u 100u 1m 5m
  alter IL dc = $il
  op
  let vref = v(vref_src)
  let vea = v(xldo.xcore.vea)
  let vgate = v(xldo.gate_pass)
  let vwell = v(xldo.well_pass)
  let vdrain = v(xldo.drain)
  let vbias = v(vin) - v(xldo.xbias.rs)
  wrdata op_$il vin vout vref vea vgate vwell vdrain vbias

  * sense to amplifier output, gate and well
  alter VINJ ac = 1
  ac dec 10 1 100meg
  let ea_re = real(v(xldo.xcore.vea) / v(fb))
  let ea_im = imag(v(xldo.xcore.vea) / v(fb))
  let gate_re = real(v(xldo.gate_pass) / v(fb))
  let gate_im = imag(v(xldo.gate_pass) / v(fb))
  let well_re = real(v(xldo.well_pass) / v(fb))
  let well_im = imag(v(xldo.well_pass) / v(fb))
  wrdata sense_$il ea_re ea_im gate_re gate_im well_re well_im
  alter VINJ ac = 0

  * input to the same nodes, sense held
  alter VIN ac = 1
  ac dec 10 1 100meg
  let ea_re = real(v(xldo.xcore.vea))
  let ea_im = imag(v(xldo.xcore.vea))
  let gate_re = real(v(xldo.gate_pass))
  let gate_im = imag(v(xldo.gate_pass))
  let well_re = real(v(xldo.well_pass))
  let well_im = imag(v(xldo.well_pass))
  wrdata input_$il ea_re ea_im gate_re gate_im well_re well_im
  alter VIN ac = 0
end

* output shorted
alter IL dc = 0
alter RSHORT = 1m
op
let vea = v(xldo.xcore.vea)
let vgate = v(xldo.gate_pass)
let vwell = v(xldo.well_pass)
let ishort = -i(VIN)
wrdata op_short vin vout vea vgate vwell ishort
alter RSHORT = 1e12

* dropout points
alter VIN dc = 1.2
alter IL dc = 1m
op
let vref = v(vref_src)
let vea = v(xldo.xcore.vea)
let vgate = v(xldo.gate_pass)
let vwell = v(xldo.well_pass)
let vdrain = v(xldo.drain)
let vbias = v(vin) - v(xldo.xbias.rs)
wrdata op_high vin vout vref vea vgate vwell vdrain vbias

alter VIN dc = 1.0
alter IL dc = 5m
op
let vref = v(vref_src)
let vea = v(xldo.xcore.vea)
let vgate = v(xldo.gate_pass)
let vwell = v(xldo.well_pass)
let vdrain = v(xldo.drain)
let vbias = v(vin) - v(xldo.xbias.rs)
wrdata op_low vin vout vref vea vgate vwell vdrain vbias
.endc
.end
