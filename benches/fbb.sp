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

* copy of the pass device, off, with its source at VIN, its drain at 0.8 V and
* its well swept below VIN: the static source-to-well diode curve
VPS ps 0 {vdd}
VPD pd 0 0.8
VSB ps pb_src 0
VPB pb_src pb 0
XPROBE pd ps ps pb sg13_lv_pmos w=300u l=0.13u ng=60

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
alter RL r = 1e12
foreach il 0 1u 10u 100u 1m 5m
  alter IL dc = $il
  op
  let vref = v(vref_src)
  let vea = v(xldo.xbody.xcore.vea)
  let vbias = v(vin) - v(xldo.xbody.xbias.rs)
  wrdata op_$il vout vref vea vin vbias
  let vsb = v(vin) - v(xldo.xbody.well_pass)
  wrdata fbb_$il vsb
end

* start-up into 100 uA, a step to 5 mA at 250 us and a short at 270 us
alter IL dc = 0
alter RL r = 8k
tran 50n 300u 0 50n
let vsb = v(vin) - v(xldo.xbody.well_pass)
wrdata fbb_tran vsb

* forward current out of the well, against V_SB
dc VSB 0 0.8 0.01
let vsb = v(ps) - v(pb)
let diode = -i(VPB)
wrdata fbb_diode vsb diode
.endc
.end
