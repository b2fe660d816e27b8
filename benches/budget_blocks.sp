* nostrum-rail error budget bench, block quantities
.include cells/ldo.spice

VIN vin 0 dc {vdd} ac 0
VREF vref_src 0 {vref}
RREF vref_src vref {rref}
XLDO vin 0 vout vref fb ldo_body
* 1 mA and 5 mA in a resistor, as in the closed-loop deck
RL vout 0 800

* sense opened at the amplifier's input, closed at DC
XRS vout vsense Rparasitic r=10
LBRK vsense fb 1G
CBRK fb vinj 1
VINJ vinj 0 dc 0 ac 0

* output held for AC, free at DC; VHOLD reads the current into it
CHOLD vout nhold 1e6
VHOLD nhold 0 dc 0 ac 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save vin vout vref_src fb xldo.xcore.vea xldo.gate_pass xldo.well_pass xldo.xbias.rs i(vhold)
foreach rl 800 160
  alter RL = $rl
  op
  let vref = v(vref_src)
  let vea = v(xldo.xcore.vea)
  let vbias = v(vin) - v(xldo.xbias.rs)
  wrdata op_blocks_$rl vout vref vea vin vbias

  * sense driven
  alter VINJ ac = 1
  ac dec 4 1 10k
  let a_re = real(v(xldo.xcore.vea) / v(fb))
  let a_im = imag(v(xldo.xcore.vea) / v(fb))
  let b_gate = real(v(xldo.gate_pass) / v(xldo.xcore.vea))
  let b_well = real(v(xldo.well_pass) / v(xldo.xcore.vea))
  let g_load = real(i(vhold) / v(xldo.xcore.vea))
  wrdata sense_$rl a_re a_im b_gate b_well g_load
  alter VINJ ac = 0

  * input driven, sense held
  alter VIN ac = 1
  ac dec 4 1 10k
  let alpha_re = real(v(xldo.xcore.vea))
  let alpha_im = imag(v(xldo.xcore.vea))
  let i_in_re = real(i(vhold))
  let i_in_im = imag(i(vhold))
  wrdata supply_$rl alpha_re alpha_im i_in_re i_in_im
  alter VIN ac = 0

  * output driven, sense held
  alter VHOLD ac = 1
  ac dec 4 1 10k
  let g_out = -real(i(vhold))
  wrdata output_$rl g_out
  alter VHOLD ac = 0
end
.endc
.end
