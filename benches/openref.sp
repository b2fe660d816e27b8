* nostrum-rail open reference bench
.include cells/ldo.spice

* reference pin left open, held only by the chip's own sink
VIN vin 0 {vdd}
XLDO vin 0 vout vref_open ldo
RESR vout cout_top {esr}
CL cout_top 0 {cout}
RL vout 0 1e12

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* zero load, then 1 mA in a resistor
foreach rl 1e12 800
  alter RL r = $rl
  op
  let vout_open = v(vout)
  let vpin = v(vref_open)
  let vbias = v(vin) - v(xldo.xbody.xbias.rs)
  if $rl = 800
    wrdata open_1m vout_open vpin vbias
  else
    wrdata open_0 vout_open vpin vbias
  end
end
.endc
.end
