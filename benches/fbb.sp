* nostrum-rail n-well forward bias bench
.include cells/ldo.spice

VSUP vsup 0 dc {vdd} pwl(0 0 10u {vdd})
RSUP vsup vin 0.1
VREF vref_src 0 {vref}
RREF vref_src vref {rref}
XLDO vin 0 vout vref ldo
RESR vout cout_top {esr}
CL cout_top 0 {cout}
IL vout 0 dc 0 pwl(0 0 250u 0 250.1u 4.9m)
RL vout 0 8k

* output shorted at 270 us through 10 mOhm, after the load step has settled
VSHORT ctl 0 dc 0 pwl(0 0 270u 0 270.1u 1)
SSHORT vout 0 ctl 0 short_switch
.model short_switch sw vt=0.5 vh=0.1 ron=0.01 roff=1g

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* current out of the pass device's well into its line
save all @r.xldo.xbody.xrw.r1[i]
alter RL r = 1e12
foreach il 0 1u 10u 100u 1m 5m
  alter IL dc = $il
  op
  let vref = v(vref_src)
  let vea = v(xldo.xbody.xcore.vea)
  let vbias = v(vin) - v(xldo.xbody.xbias.rs)
  wrdata op_$il vout vref vea vin vbias
  let vsb = v(vin) - v(xldo.xbody.well_pass)
  let well = -@r.xldo.xbody.xrw.r1[i]
  wrdata fbb_$il vsb well
end

* start-up into 100 uA, a step to 5 mA at 250 us and a short at 270 us
alter IL dc = 0
alter RL r = 8k
tran 50n 300u 0 50n
let vsb = v(vin) - v(xldo.xbody.well_pass)
let well = -@r.xldo.xbody.xrw.r1[i]
wrdata fbb_tran vsb well
.endc
.end
