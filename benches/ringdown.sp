* nostrum-rail gate and well ring-down bench
.include cells/ldo.spice

VIN vin 0 {vdd}
VREF vref_src 0 {vref}
RREF vref_src vref {rref}
XLDO vin 0 vout vref ldo
RESR vout cout_top {esr}
CL cout_top 0 {cout}
IL vout 0 dc 0

* small load kick: 10% more current, or 1 uA at zero load, from 10 us
.param kick = 1u
IKICK vout 0 dc 0 pwl(0 0 10u 0 10.1u {kick})

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
foreach case 0 5m
  if $case = 5m
    alterparam kick = 0.5m
    reset
    alter IL dc = 5m
  end
  op
  let vref = v(vref_src)
  let vea = v(xldo.xbody.xcore.vea)
  let vbias = v(vin) - v(xldo.xbody.xbias.rs)
  wrdata op_$case vout vref vea vin vbias
  if $case = 0
    tran 1u 20m 0 10u
  else
    tran 5n 60u 0 10n
  end
  let vgate = v(xldo.xbody.gate_pass)
  let vwell = v(xldo.xbody.well_pass)
  wrdata ring_$case vgate vwell
end
.endc
.end
