* ea block bench
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../../cells/ldo_ea.spice
.option method=gear reltol=1e-4
.temp 27

* supply, cell current through VIQ
VVIN vin 0 1.1 ac 0
VIQ vin vinq 0

* tail reference, bench PMOS mirror on vin
IREF pr 0 50n
XPR pr pr vin vin sg13_lv_pmos w=10u l=2u ng=2
XPO itm pr vin vin sg13_lv_pmos w=10u l=2u ng=2
VIT itm it 0

* inverting input, VREF through 100 kOhm
VREF ref 0 0.8
RREF ref inn 100k

* DC servo holds vea at VTGT, open above 1 uHz
VTGT tg 0 1.05
VSW sw 0 1
VDV dv 0 0
ESRV x 0 vol='0.8 + v(sw)*(v(tg) - v(vea)) + v(dv)'
RSRV x inf 1e6
CSRV inf 0 1
VAC inf inp 0 ac 0

* vea load: buffer input and two replica gates
XLB dl vea vin vin sg13_lv_pmos w=2u l=0.5u
XLR1 dl vea vin vin sg13_lv_pmos w=0.5u l=0.13u
XLR2 dl vea vin vin sg13_lv_pmos w=0.5u l=0.13u
VDL dl 0 0

* output impedance probe
IZ 0 vea 0 ac 0

XEA vinq 0 inp inn vea it ldo_ea

.control
set num_threads=1
let vdd = @vvin[dc]
* tail/2 into itail per load
compose itl values 50n 100n 550n 5u 20u
* vea where the regulator holds it
compose vtg values 0 0 0.6 0.4 0.15
let vtg[0] = vdd - 0.05
let vtg[1] = vdd - 0.25
let k = 0
foreach nm 0 10u 100u 1m 5m
  let iv = itl[k]
  let tv = vtg[k]
  alter iref dc = $&iv
  alter vtgt dc = $&tv
  op
  let iq = (i(viq) + i(vit)) * 1e9
  let it = i(vit) * 1e9
  let voff = (v(inp) - v(inn)) * 1e3
  let vo = v(vea)
  echo "i_ea_na_$nm = $&iq"
  echo "itail_na_$nm = $&it"
  let itt = @n.xea.xmt.nsg13_lv_nmos[ids] * 1e9
  echo "i_tail_na_$nm = $&itt"
  echo "vea_v_$nm = $&vo"
  echo "sysoff_mv_$nm = $&voff"
  * gain and output pole
  alter @vac[acmag] = 1
  ac dec 20 1 1e9
  let m = mag(v(vea))
  let adb = db(m[0])
  let thr = m[0] / sqrt(2)
  let fea = -1
  let j = 1
  let n = length(m)
  while j < n
    if m[j] < thr
      let f1 = real(frequency[j-1])
      let f2 = real(frequency[j])
      let fea = f1 * (f2 / f1) ^ (ln(m[j-1] / thr) / ln(m[j-1] / m[j]))
      let j = n
    end
    let j = j + 1
  end
  echo "a_ea_db_$nm = $&adb"
  echo "f_ea_hz_$nm = $&fea"
  alter @vac[acmag] = 0
  * output resistance and C_EA
  alter @iz[acmag] = 1
  ac dec 20 1 1e9
  let zo = mag(v(vea))
  let roa = zo[0]
  let zth = zo[0] / sqrt(2)
  let n = length(zo)
  let fzp = -1
  let j = 1
  while j < n
    if zo[j] < zth
      let f1 = real(frequency[j-1])
      let f2 = real(frequency[j])
      let fzp = f1 * (f2 / f1) ^ (ln(zo[j-1] / zth) / ln(zo[j-1] / zo[j]))
      let j = n
    end
    let j = j + 1
  end
  let cea = 1e15 / (2 * pi * roa * fzp)
  let roak = roa / 1e3
  echo "r_oa_kohm_$nm = $&roak"
  echo "c_ea_ff_$nm = $&cea"
  alter @iz[acmag] = 0
  * VIN to vea, inputs held
  alter @vvin[acmag] = 1
  ac dec 20 1 1e9
  let al = mag(v(vea))
  let aldb = db(al[0])
  echo "alpha_db_$nm = $&aldb"
  alter @vvin[acmag] = 0
  let k = k + 1
end
* swing, servo open, 20 mV each way
alter vsw dc = 0
foreach nm 0 5m
  if $nm eq 0
    alter iref dc = 50n
  else
    alter iref dc = 20u
  end
  alter vdv dc = 0.02
  op
  let gaphi = @vvin[dc] - v(vea)
  let iqs = (i(viq) + i(vit)) * 1e9
  echo "swing_hi_gap_v_$nm = $&gaphi"
  echo "swing_hi_i_ea_na_$nm = $&iqs"
  alter vdv dc = -0.02
  op
  let gaplo = v(vea)
  let iqs = (i(viq) + i(vit)) * 1e9
  echo "swing_lo_gap_v_$nm = $&gaplo"
  echo "swing_lo_i_ea_na_$nm = $&iqs"
end
.endc
.end
