* ldo_core
.include ldo_ea.spice
.include ldo_shaper.spice
.include ldo_buffer.spice

.subckt ldo_core vin vss vout vref ib_ea ib_buf vgate vwell vss_ref
XEA vin vss vout vref vea itail ldo_ea
XSH vin vss vea vwell itail ib_ea ldo_shaper
XBUF vin vss vea vgate vwell ib_buf ldo_buffer

* reference filter
XCR vref vss_ref cap_cmim w=50u l=50u
* 3.7 pF against the 100 kOhm source. Without it the inverting input follows the
* tail through the pair's gate capacitance above a few MHz, which costs the
* amplifier half its bandwidth; it also filters the reference at 0.4 MHz.
* Its plate returns on its own line to the VSS pin, the ground that VOUT is
* sensed against. On the core's ground, which carries the load-tracking
* currents, it closed a loop into the inverting input at 3 MHz.
* open-reference sink
XMR1 nr1 ib_ea vss vss sg13_lv_nmos w=0.3u l=40u ng=1
* a few nA from the ib_ea line
XMR2 nr1 nr1 vin vin sg13_lv_pmos w=2u l=8u ng=1
* diode, turns the small current up
XMR3 nr2 nr1 vin vin sg13_lv_pmos w=1u l=8u ng=1
* half of XMR2
XMR4 nr2 nr2 vss vss sg13_lv_nmos w=8u l=8u ng=4
* wide diode, so nr2 sits well below the ib_ea line
XMREF vref nr2 vss vss sg13_lv_nmos w=0.3u l=60u ng=1
* a second small step: 20 to 400 pA into the pin, at most 40 uV across
* 100 kOhm, and still above the input gate's pA leakage that lifts an open pin
.ends ldo_core
