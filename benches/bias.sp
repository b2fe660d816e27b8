* nostrum-rail bias bench: output currents into their loads after a supply ramp
.include cells/ldo_bias.spice

VIN vin 0 pwl(0 0 10u {vdd})
XBIAS vin 0 ib_ea ib_buf ib_mlg ldo_bias

* each output into a diode of its consumer's size
VEA ib_ea load_ea 0
XLEA load_ea load_ea 0 0 sg13_lv_nmos w=2u l=8u ng=2
VBUF ib_buf load_buf 0
XLBUF load_buf load_buf 0 0 sg13_lv_nmos w=5u l=2u ng=5
VMLG ib_mlg load_mlg 0
XLMLG load_mlg load_mlg 0 0 sg13_lv_nmos w=5u l=2u ng=5

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 0.1u 300u 0 0.2u
let ea = i(VEA)
let buf = i(VBUF)
let mlg = i(VMLG)
let supply = -i(VIN)
wrdata outputs ea buf mlg supply

* least and greatest output at the end, and the input current with and without the outputs
let last = length(time) - 1
let ends = vector(3)
let ends[0] = ea[last]
let ends[1] = buf[last]
let ends[2] = mlg[last]
let least = 1e9*vecmin(ends)
let greatest = 1e9*vecmax(ends)
let total = 1e9*supply[last]
let generator = total - 1e9*(ea[last] + buf[last] + mlg[last])
echo "ib_na = $&least"
echo "ib_na = $&greatest"
echo "supply_na = $&total"
echo "generator_na = $&generator"
.endc
.end
