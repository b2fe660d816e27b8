* ldo_bias block bench
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.param vdd=1.2
.temp 27
.option method=gear reltol=1e-4
.include ../../cells/ldo_bias.spice

* supply, 10 us ramp
VS vs 0 DC {vdd} PWL(0 0 10u {vdd})
RS vs vin 10

XB vin 0 ib_ea ib_buf ib_mlg ldo_bias

* consumer diodes
VMEA ib_ea nea 0
XLEA nea nea 0 0 sg13_lv_nmos w=1u l=2u
VMBUF ib_buf nbuf 0
XLBUF nbuf nbuf 0 0 sg13_lv_nmos w=1u l=2u
VMMLG ib_mlg nmlg 0
XLMLG nmlg nmlg 0 0 sg13_lv_nmos w=1u l=2u

.control
set num_threads=1
* design value of each output
let idesign = 50e-9

* DC point
op
let iea = i(VMEA)
let ibuf = i(VMBUF)
let imlg = i(VMMLG)
let isup = -i(VS)
let icore = isup - iea - ibuf - imlg
let iea_na = 1e9*iea
let ibuf_na = 1e9*ibuf
let imlg_na = 1e9*imlg
let isup_na = 1e9*isup
let icore_na = 1e9*icore
let vea = v(nea)
let vx = v(xb.x)
let vr = 1e3*(v(vin) - v(xb.rs))
echo "ib_ea_na = $&iea_na"
echo "ib_buf_na = $&ibuf_na"
echo "ib_mlg_na = $&imlg_na"
echo "isup_na = $&isup_na"
echo "icore_na = $&icore_na"
echo "vload_ea_v = $&vea"
echo "vx_v = $&vx"
echo "vr_mv = $&vr"
set iop = "$&iea"

* saturation, ib_ea held at 0.55 V
alter VMEA dc = 0.55 - vea
op
let i055 = i(VMEA)
let dsat = 100*(i055 - $iop)/$iop
echo "ib_ea_055_pct = $&dsat"
alter VMEA dc = 0

* 10 us ramp from 0
tran 0.1u 200u 0 0.1u
let it = i(VMEA)
let ifin = it[length(it)-1]
let ifin_na = 1e9*ifin
let derr = 100*(ifin - $iop)/$iop
echo "ib_ea_final_na = $&ifin_na"
echo "ib_ea_final_err_pct = $&derr"
let out = abs(it - ifin) gt 0.01*ifin
let tset = 1e6*vecmax(out*time)
if ifin > 0.5*idesign
  echo "bias_settle_us = $&tset"
else
  echo "bias_dead = 1"
end
.endc
.end
