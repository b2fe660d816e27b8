* ldo
.subckt ldo vin vss vout vref
XBODY vin vss vout vref sense ldo_body
XRS vout sense Rparasitic r=10
* sense line, own wire to the pad
.ends ldo

* everything but the sense line, so that a bench can open the loop there
.subckt ldo_body vin vss vout vref sense
XBIAS vin vss ib_ea ib_buf ib_mlg ldo_bias
XCORE vin vss sense vref ib_ea ib_buf gate_core well_core ldo_core
XPASS vin vss gate_pass well_pass drain ldo_pass
XMLG vin vss vout ib_mlg ldo_mlg

* estimated wire loads
XRG gate_core gate_pass Rparasitic r=20
* gate line, 100 um
XCG gate_pass vss cparasitic c=15f
XRW well_core well_pass Rparasitic r=20
* well line, 100 um
XCWL well_pass vss cparasitic c=15f
XRD drain vout Rparasitic r=0.05
* drain bus to pad
XCS sense vss cparasitic c=10f
XCWC well_core vss cparasitic c=30f
* core n-well to substrate, not extracted: 160 um2 and 51 um of edge
XCWP well_pass vss cparasitic c=55f
* pass n-well to substrate, not extracted: 414 um2 and 81 um of edge, the
* kit's ddnwpsub junction at 0.7 V (73 fF at 0 V)
.ends ldo_body
