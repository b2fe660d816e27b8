* nostrum-rail open reference bench
.include cells/ldo.spice

VIN vin 0 {vdd}

* reference connected through its source impedance
VREF vref_src 0 {vref}
RREF vref_src vref {rref}
XLDO vin 0 vout vref ldo
RESR vout cout_top {esr}
CL cout_top 0 {cout}
* 1 mA in a resistor, which leaves the solver no state with the output below ground
RL vout 0 800

* a second regulator whose reference pin is left open, on its own supply so
* that each is solved with the other one unpowered
VINO vin_open 0 {vdd}
XOPEN vin_open 0 vout_open vref_open ldo
RESRO vout_open cout_open {esr}
CLO cout_open 0 {cout}
RLO vout_open 0 1e12

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
alter VINO dc = 0
op
let ref_drop = v(vref_src) - v(vref)
wrdata pin ref_drop
let vref = v(vref_src)
let vea = v(xldo.xbody.xcore.vea)
let vbias = v(vin) - v(xldo.xbody.xbias.rs)
wrdata op_1m vout vref vea vin vbias

* zero load, then 1 mA
let supply = v(vin)
alter VIN dc = 0
alter VINO dc = $&supply
foreach rl 1e12 800
  alter RLO r = $rl
  op
  let vpin = v(vref_open)
  let vbias = v(vin_open) - v(xopen.xbody.xbias.rs)
  if $rl = 800
    wrdata open_1m vout_open vpin vbias
  else
    wrdata open_0 vout_open vpin vbias
  end
end
.endc
.end
