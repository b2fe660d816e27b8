* ldo: written by layout/wire_loads.py (make wires) from the extraction of the
* drawn macro, build/signoff/ldo_macro/netlists/ldo.spice. The wire capacitance between leaves
* is the macro's figure for each net less what the leaves' own extractions carry.
* The extraction gives no resistance, so the line resistances are estimates.
.subckt ldo vin vss vout vref
XBODY vin vss vout vref sense ldo_body
XRS vout sense Rparasitic r=10
* sense line, own wire to the pin
.ends ldo

* everything but the sense line, so that a bench can open the loop there
.subckt ldo_body vin vss vout vref sense
XBIAS vin vss ib_ea ib_buf ib_mlg ldo_bias
XCORE vin vss sense vref ib_ea ib_buf gate_core well_core ldo_core
XPASS vin vss gate_pass well_pass drain ldo_pass
XMLG vin vss vout ib_mlg ldo_mlg

* lines between leaves, wiring from the macro's extraction
XRG gate_core gate_pass Rparasitic r=20
XCG gate_pass vss cparasitic c=6.5f
XRW well_core well_pass Rparasitic r=20
XCWL well_pass vss cparasitic c=3.2f
XCEA ib_ea vss cparasitic c=21.4f
XCBUF ib_buf vss cparasitic c=18.4f
XCMLG ib_mlg vss cparasitic c=30.4f
XCREF vref vss cparasitic c=6.2f
XCS sense vss cparasitic c=9.9f
* the VOUT strap and the sense line, all put on the sense side
XRD drain vout Rparasitic r=0.05
* pass spine to the pin, estimated

* n-wells to substrate, which the extraction leaves out
XCWC well_core vss cparasitic c=30f
* core: 160 um2 and 51 um of edge
XCWP well_pass vss cparasitic c=55f
* pass: 414 um2 and 81 um of edge, the kit's ddnwpsub junction at 0.7 V
* (73 fF at 0 V)
.ends ldo_body
