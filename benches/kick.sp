* nostrum-rail kicked steady load on the drawn macro, flat
.include cells/ldo_top.spice

VIN vin 0 {vdd}
VREF vref_src 0 {vref}
RREF vref_src vref {rref}
XLDO vin 0 vout vref ldo
RESR vout cout_top {esr}
CL cout_top 0 {cout}
IL vout 0 dc 0

* 2% more load for 50 ns from 1 us
.param kick = 2u
IKICK vout 0 dc 0 pwl(0 0 1u 0 1.01u {kick} 1.05u {kick} 1.06u 0)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
foreach il 1m 2.5m 5m
  let share = 0.02 * $il
  alterparam kick = $&share
  reset
  alter IL dc = $il
  op
  let vref = v(vref_src)
  let vea = v(xldo.xcore.vea)
  let vbias = v(vin) - v(xldo.xbias.rs)
  wrdata op_$il vout vref vea vin vbias
  tran 10n 21u 0 10n
  let vgate = v(xldo.vgate)
  wrdata kick_$il vgate vout
end
.endc
.end
