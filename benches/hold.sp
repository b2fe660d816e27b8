* nostrum-rail zero-load hold bench
.include cells/ldo.spice

* input ramped from zero in 10 us, or held with 5 mA released after 10 us
.param held = 0
VIN vin 0 pwl(0 {held * vdd} 10u {vdd})
VREF vref_src 0 {vref}
RREF vref_src vref {rref}
XLDO vin 0 vout vref ldo
RESR vout cout_top {esr}
CL cout_top 0 {cout}
IL vout 0 pwl(0 {held * 5m} 10u {held * 5m} 11u 0)

* the default solver: under KLU the ramp stalled at slow_hot
.options sparse

* copies of MP at the held gate and well, and at the generator's ceiling (ng, nx)
ESOURCE copy_source 0 vin 0 1
EHELD held_drain 0 vout 0 1
EHG held_gate 0 xldo.xbody.gate_pass 0 1
EHW held_well 0 xldo.xbody.well_pass 0 1
XHELD held_drain held_gate copy_source held_well sg13_lv_pmos w=300u l=0.13u ng=300
ECEIL ceiling_drain 0 vout 0 1
ECG ceiling_gate 0 xldo.xbody.xmlg.ng 0 1
ECW ceiling_well 0 xldo.xbody.xmlg.nx 0 1
XCEIL ceiling_drain ceiling_gate copy_source ceiling_well sg13_lv_pmos w=300u l=0.13u ng=300

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save vout vin vref_src vin#branch eheld#branch eceil#branch xldo.xbody.gate_pass xldo.xbody.xmlg.ng
foreach held 0 1
  if $held = 1
    alterparam held = 1
    reset
  end
  tran 1m 2.5 0 10m
  let vref = v(vref_src)
  let i_in = -i(vin)
  let i_held = i(eheld)
  let i_ceiling = i(eceil)
  let vgate = v(xldo.xbody.gate_pass)
  let ng = v(xldo.xbody.xmlg.ng)
  if $held = 1
    wrdata hold_release vout vref i_in i_held i_ceiling vgate ng
  else
    wrdata hold_ramp vout vref i_in i_held i_ceiling vgate ng
  end
end
.endc
.end
