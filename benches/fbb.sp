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

* copy of the pass device, off, whose junctions follow MP's terminals
ES ps 0 vin 0 1
ED pd 0 vout 0 1
EB pb_src 0 xldo.xbody.well_pass 0 1
VPB pb_src pb 0
XPROBE pd ps ps pb sg13_lv_pmos w=300u l=0.13u ng=60

.control
set num_threads=1
set good = 1
set vsb_max = -1
set diode_max = -1
alter RL r = 1e12
foreach il 0 1u 10u 100u 1m 5m
  alter IL dc = $il
  op
  let verr = v(vout) - v(vref_src)
  let vea = v(xldo.xbody.xcore.vea)
  let ibias = (v(vin) - v(xldo.xbody.xbias.rs)) / 1.55e6
  if abs(verr) > 0.02 | vea < 0.02 | vea > v(vin) - 0.02 | ibias < 25e-9
    set good = 0
  end
  let ibias_na = ibias * 1e9
  set ibias_na = "$&ibias_na"
  let vsb = v(vin) - v(xldo.xbody.well_pass)
  let diode = i(VPB)
  echo "load $il: vsb $&vsb V, diode $&diode A"
  let worst_vsb = max($vsb_max, vsb)
  let worst_diode = max($diode_max, diode)
  set vsb_max = "$&worst_vsb"
  set diode_max = "$&worst_diode"
  if $il = 5m
    set vsb_5ma = "$&vsb"
  end
end

* start-up into 100 uA, then a step to 5 mA at 250 us
alter IL dc = 0
alter RL r = 8k
tran 0.1u 300u 0 0.5u
let vsb_tran = vecmax(v(vin) - v(xldo.xbody.well_pass))
let diode_tran = vecmax(i(VPB))
echo "transient: vsb $&vsb_tran V, diode $&diode_tran A"
let vsb_all = max($vsb_max, vsb_tran) * 1000
let diode_all = max($diode_max, diode_tran) * 1e9
let vsb_5ma_mv = $vsb_5ma * 1000
if $good > 0
  echo "ibias_na = $ibias_na"
  echo "vsb_5ma_mv = $&vsb_5ma_mv"
  echo "vsb_mv = $&vsb_all"
  echo "diode_na = $&diode_all"
else
  echo "guard: no regulation at some load, no figure"
end
.endc
.end
