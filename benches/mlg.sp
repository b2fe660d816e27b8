* nostrum-rail minimum-load generator bench: I_LOW against MP at the generator's gate and well
.include cells/ldo_mlg.spice

VIN vin 0 {vdd}
IB 0 ib dc 50n
VOUT vout 0 dc 0.8
XMLG vin 0 vout ib ldo_mlg

* MP at the replica's gate and well
* The copies are controlled sources so that MP's gate and well take nothing from ng and nx.
EGATE gate 0 xmlg.ng 0 1
EWELL well 0 xmlg.nx 0 1
VSOURCE source 0 {vdd}
VDRAIN drain 0 dc 0.8
XMP drain gate source well sg13_lv_pmos w=300u l=0.13u ng=300

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let i_low = -i(vout)
let i_ceiling = i(vdrain)
let i_supply = -i(vin)
let ng = v(xmlg.ng)
let nx = v(xmlg.nx)
wrdata mlg i_low i_ceiling i_supply ng nx
.endc
.end
