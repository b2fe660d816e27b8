* ldo: written by layout/wire_loads.py (make wires) from the extraction of the
* drawn macro with resistance, build/signoff/ldo_macro/netlists/ldo.spice.
* The wire capacitance between leaves is the macro's figure for each net less
* what the leaves' own extractions carry; the part of it that couples to VIN is
* written between vin and the net. The pass feed is the resistance from each pin
* to MP's fingers at equal finger currents, array included, because the pass
* device's own extraction here carries capacitance only. The core's supply lines
* are the resistance from each pin to its transistors at equal currents, less
* the share that the core's own extraction carries; the bias and the generator
* draw under a microampere, so their lines are left out. The reference filter's
* return carries no current and joins the VSS pin.
.subckt ldo vin vss vout vref
XBODY vin vss vout vref sense ldo_body
XRS vout sense Rparasitic r=10
* sense line, own wire to the pin, estimated
.ends ldo

* everything but the sense line, so that a bench can open the loop there
.subckt ldo_body vin vss vout vref sense
XBIAS vin vss ib_ea ib_buf ib_mlg ldo_bias
XCORE core_vin core_vss sense vref ib_ea ib_buf gate_core well_core vss ldo_core
XPASS feed_in vss gate_pass well_pass drain ldo_pass
XMLG vin vss vout ib_mlg ldo_mlg

* pass feed, pin to fingers
XRF vin feed_in Rparasitic r=0.1933
XRD drain vout Rparasitic r=0.2254

* the core's supply lines
XRCV core_vss vss Rparasitic r=3.702
XRCI vin core_vin Rparasitic r=40.342

* lines between leaves
XRG gate_core gate_pass Rparasitic r=20
XCG gate_pass vss cparasitic c=5.14f
XRW well_core well_pass Rparasitic r=20
XCWL well_pass vss cparasitic c=3.85f
XCEA ib_ea vss cparasitic c=21.03f
XCBUF ib_buf vss cparasitic c=17.92f
XCMLG ib_mlg vss cparasitic c=30.07f
XCREF vref vss cparasitic c=5.39f
XCS sense vss cparasitic c=8.92f
* the VOUT strap and the sense line, all put on the sense side

* coupling from VIN
XKG vin gate_pass cparasitic c=1.15f
XKW vin well_pass cparasitic c=0.11f
XKEA vin ib_ea cparasitic c=0.15f
XKBUF vin ib_buf cparasitic c=0.09f
XKMLG vin ib_mlg cparasitic c=1.40f
XKREF vin vref cparasitic c=0.83f
XKS vin sense cparasitic c=2.52f

* n-wells to substrate, which the extraction leaves out
XCWC well_core vss cparasitic c=30f
* core: 160 um2 and 51 um of edge
XCWP well_pass vss cparasitic c=55f
* pass: 414 um2 and 81 um of edge, the kit's ddnwpsub junction at 0.7 V
* (73 fF at 0 V)
.ends ldo_body
