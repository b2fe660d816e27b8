Design failures
===============

Each note gives what went wrong, its cause and the fix. They are in the order we met them. The figures are from schematic simulations of the bench named, as they stood when the failure was met, unless a note says extracted; block figures come from the block benches under ``benches/blocks/``. The first sections are from the first cut, the last from the repairs and the drawn core, where a later note supersedes an earlier one.

Bias
----

Bias current rose 10% from 1.0 to 1.32 V (bias block bench).
   The NMOS mirror of the beta multiplier saw VIN on one drain, and long-L lv NMOS still has a low output resistance. A stacked-diode cascode (XM3C, XM4C) now holds both mirror drains at the same voltage; the rise is 0.65%.

First cut gave 63 nA instead of 50 nA (bias block bench).
   The resistor was sized from the drawn width and n = 1.3, but rhigh's effective width is w - 0.08 um and n is nearer 1.4. It was resized from simulation.

Mismatch put slow_cold near the dead-bias guard (bias block bench, 40 samples at tt).
   With w=2u l=4u PMOS and w=1u l=20u NMOS the output sigma was 4.9%. Doubling W and L of the pair, the outputs and the mirror brought it to 2.5%.

Bias start-up read 112 us at slow_cold (startup bench).
   The shaper's cap device hung its large gate (300 um by 1 um) on the bias core's mirror line, and the swing of its source when the output came into regulation kicked the core. The shaper now has a line of its own, fed from ib_ea.

Amplifier
---------

Gain 37.7 dB at the 5 mA bias in the first cut (amplifier block bench).
   With every L at 0.5 um, the output NMOS and the input pair had lv NMOS drain conductance. Input pair and output NMOS went to L = 1 um and the cross-coupling to 13/14; the gain is now 44 to 48 dB at 1.1 V, short of the plan's 48 dB at three corners.

Gain rolled off at 8 to 11 MHz with the output pole at 40 MHz (amplifier block bench).
   The PMOS loads at L = 0.5 um put 230 fF on the first-stage nodes. Loads and output PMOS went to L = 0.25 um.

Zero-load amplifier current 311 nA and offset 6 mV (amplifier block bench).
   Drain-induced barrier lowering made the 2:1 tail about 3.6:1 and the output NMOS sank three times its diode's current. The tail is now 3:2 at L = 2 um and the output NMOS 3/4 of its diode.

A larger input pair lowered the output pole (amplifier block bench).
   At high frequency the inverting input follows the tail through the gate capacitance of the input device into the 100 kOhm reference source. The input L stayed at 1 um.

Phase margin 41 degrees at 1 mA (loop bench, tt).
   The load-tracking tail current formed a second loop from vea through the shaper's replica, the tail and the amplifier's common-mode-to-output conversion, with a pole near the main loop's unity-gain frequency. A 1 MOhm and 2 pF filter at the tail mirror's gate, where no DC current flows, puts that loop's pole near 80 kHz.

PSR 35.9 dB at slow_hot (psr bench).
   The tail cap device had its gate at ground, so its current moved with VIN and carried the ripple into the tail. Its gate now sits on a line referred to VIN.

Phase margin fell to 65 degrees at tt, and to 44.9 degrees at slow_cold and 1.32 V, once the cap sat on a bias line (loop bench).
   Referred to a 50 nA line, the cap device gave the tail far less current than the cap at ground had, so the amplifier's output pole came down at 5 mA. The cap device grew to 600 um by 1 um and the tail to about 17 uA at 5 mA, tt (later 500 fingers of 1 um, and a tail of 2.5 times its reference, in the last section).

Quiescent current rose from 0.62 to 0.86 uA with the shaper's own line (quiescent bench, tt).
   The 1:1 NMOS mirror that feeds the line had its output drain near VIN and its diode near 0.2 V, and drain-induced barrier lowering made 74 nA of 50. The mirror went to L = 8 um at 1:2; the line carries about 30 nA and the quiescent current is 0.62 uA again.

Buffer, pass device and minimum-load generator
----------------------------------------------

Pass device carried 120 nA at zero load (buffer and pass device swept at tt).
   The buffer's output diode had L = 0.5 um against the pass device's 0.13 um, so their leakage ratio was far from their width ratio and the gate ceiling sat 0.12 V below VIN. The buffer's pair now has the pass device's L.

I_LOW was 380 nA where 120 nA was meant (closed loop at tt, zero load).
   The minimum-load generator's NMOS mirror had its diode at 0.1 V and its output at 0.8 V, and drain-induced barrier lowering at sub-nA currents tripled the copy. Both went to L = 4 um and the ratio was cut.

Buffer peaking 13 dB at zero load and 6 dB at 100 uA (loop bench, tt).
   The gate couples into the well through MP's gate-to-well capacitance, and at light load the well is only loosely held. 3.7 pF from the well to VIN swamps that coupling.

Current limit cut the 5 mA load at slow_cold (regulation bench).
   Superseded by the limit in the last section. The limit compares a replica of MP with a share of the tail reference, which follows the PTAT bias and is lowest at slow_cold. The share was set from that corner. The limit then spreads to 67 mA at fast_hot (limit bench), above the plan's 12 mA.

Quiescent current is 7.4 uA at fast_hot (quiescent bench, not a row there).
   The minimum-load generator follows the pass device's leakage at its gate ceiling, about a hundred times higher at ff and 85 C than at tt, and sinks 5 uA there. This is the corner tracking the plan asks for; the specification holds the quiescent current at tt only (0.62 uA). Open: a smaller copy ratio would trade margin at the ceiling for current at the hot corners.

Repairs, limit and drawn core
-----------------------------

Node A took no layout capacitance (loop and inner benches, slow_cold, na +10 fF).
   The well node X was the dominant pole on a bare 3.7 pF, and node A's pole fell into the inner loop's crossing: buffer_peaking 2.79 dB, inner_pm 46.5 degrees. Four fixes failed. A 1 pF capacitor at A made A dominant, and X then followed vea with a gain near 1 above the inner loop's bandwidth (peaking 10.7 dB). A 1 pF Miller capacitor with 10 kOhm from A to X did the same (8.5 dB). A bare 12 pF at X slowed the main loop at 5 mA (pm_slow_high_input 44.1 degrees at slow_cold, 1.32 V). A slow series RC at A made A dominant below its corner (4.2 to 6.4 dB). The fix is 7.3 pF in series with 20 kOhm across the well, a zero near 1.1 MHz, with no capacitor at A.

The limit tripped at 3.7 mA at slow_cold with its first resistor (onset bench).
   The limit now trips at V_GS of a small NMOS over an rhigh resistor, and V_GS at the line current is only 0.09 to 0.25 V over the corners. A lower resistor and a 4 um long trip device raised the trip voltage and cut its spread from 2.8 to 2 times.

The limit loop oscillated between 5.5 and 10.3 mA at tt (limit bench).
   The loop from vea through the replica, the trip device and the pull-up has poles at nc and vea close together. A 6 fF capacitor from vea to nc splits them; the broken loop then has 69 to 75 degrees at a 12 to 18 MHz crossover (a probe deck of the limit loop, not committed).

The tail rose when the shaper's mirrors went to whole fingers (loop bench, tt; psr bench, slow_hot).
   The cap device at 600 fingers of 1 um carried more than at 60 fingers of 10 um, because 1 um PMOS fingers carry more per width, and the split ib_ea diode raised the line at slow_cold from 14 to 17.7 nA. The tail at 5 mA went from 17.4 to 20.6 uA and psr at slow_hot from 44.84 to 44.59 dB. The cap device went to 500 fingers.

The limit's onset falls below 6.5 mA at fast silicon with wcs resistors (limit and onset benches at crossings).
   V_GS over R cancels only when transistors and resistors move together. At ff, 85 C and wcs the onset is 5.7 mA, and at ss, -20 C and bcs the short reaches about 25 mA. A cascode holding the replica's drain at VOUT cut the short-to-onset ratio at slow_cold from 1.56 to 1.08, but left the crossings at 3.77 times against the 3.85 that the two rows allow together, with no margin and 30 nA from VOUT, so it was not kept. The crossings stay open in the pending list.

The amplifier pole fell to 1.76 times the unity-gain frequency at slow_cold and 1.32 V (loop bench).
   The row was judged only at each corner's own input. More tail current raised it (2.4 at 1.67 times the tail, 3.2 at 2.67 times) but cost 2.5 dB of PSR at slow_hot, and smaller loads cost headroom (PSR 31 dB at slow_hot). Larger output mirrors did nothing, because the output node was not the limit: the inverting input follows the tail through the pair's gate capacitance into the 100 kOhm reference source above a few MHz. A 3.7 pF capacitor on the reference pin holds that input, and with the pair at 0.35 um and the tail at 2.5 times its reference the ratio is 4.4 on the extracted core, PSR 42.7 dB at slow_hot and the PSR at 1 MHz 40.2 dB.

An open reference pin left VOUT at 0.91 V at tt and 1.07 V at fast_hot (refopen bench).
   The input gate's leakage of a few pA lifts the floating pin. One sink device from the ib_ea line drew 2.6 nA at tt and 6.6 nA at fast_hot, a drop of 0.66 mV across the source. A two-step divider now sinks 20 to 400 pA.

Sink devices of 0.15 um could not be drawn.
   A diffusion that narrow takes no contact. The sink devices are 0.3 um wide, with a wider diode between the steps to keep the current.

The first extraction shorted every port to the substrate (ldo_core drc and lvs).
   The gate poly stopped 0.02 um short of the top of the diffusion. The poly now runs up to the gate pad.

da and db carried 59 and 52 fF of wiring (ldo_core pex).
   The tracks were 0.26 um apart and the Metal1 of the 54 one-micron load fingers adds about 12 fF each. A 0.8 um track pitch brought them to 38 and 40 fF.

itail_f carried 41 fF (ldo_core pex).
   The filter resistor's leads ran under the filter capacitor's bottom plate. The resistor was moved clear of the capacitors; 27 fF remained, then 44 fF once the larger well capacitor and its resistor came in, and 37 fF with the resistors moved above the n-well.

The limit's Miller capacitor put 38 fF on vea (ldo_core pex).
   It sat in the capacitor column and its leads ran across the core on Metal4. Placed beside the pair, close to the vea trunk, vea carries 22 fF (24 fF in the final layout).

The limit lost to the amplifier at ff, 85 C and 1.0 V, 51 mA into a short (crossings run, limit bench).
   One 1 um pull-up gives 35 to 38 uA with its gate at ground there, and the amplifier's sink reaches 51 uA at that corner. The pull-up has four fingers now (22.6 mA into a short there).

The onset fell to 5.9 mA at ff, 85 C with wcs resistors, and PSR at 1.1 V to 29 dB there (crossings run).
   At 5 mA the limit was already pulling on vea, so the amplifier's gain went into the fight with it. A shorter sense resistor (2.0 um for 2.6 um) raised the trip by 1.28 times: onset 7.2 mA and PSR 45.7 dB there, at the cost of 28.4 mA into a short at ss, -20 C, bcs resistors and 1.0 V input, which stays open.

A mismatch sample of the onset and offset benches started with VOUT at -0.78 V (slow_cold, sample 1).
   With an ideal 1 mA sink the regulator also has a DC solution with MP off and VOUT below ground, and the solver found it; a starting guess at VREF did not help in the offset bench. Both benches now carry their 1 mA in an 800 Ohm resistor, which leaves no such solution, and the onset bench ramps a current on top of it in a transient from that operating point. Start-up itself is the startup bench's, on a resistive load.

The filter and sense resistors sat partly over the cap device's n-well (extracted netlist).
   The n-well of the cap rows and the line row spans the width of the widest row, and the resistors stood beside the narrower rows inside that span, so their extracted bulk was VIN. lvs does not compare a resistor's bulk. They now start above the line row, and every rhigh in the extraction has its bulk on VSS.

Two layout slips shorted nets (ldo_core lvs).
   The sense resistor's Metal4 lead ran on the same line as the filter resistor's and shorted nl to itail; it was raised 3 um. The well capacitor's resistor was joined to the reference capacitor's tab because a variable in the script was reused; it now joins the well capacitor.

Whole regulator drawn
---------------------

The pass array's gate bar failed Cnt.g, and its tie rings M1.b (ldo_pass drc).
   The contacted poly bar ended at the outer edges of the end gates, but a contact is wider than a 0.13 um gate, so the end contacts stuck out of the poly; the bar now runs 0.09 um past the end gates. Each ring side's Metal1 was inset at its ends, which left a 0.08 um notch at every corner; the vertical sides now span the ring's full height.

The bias's sink row made the cell 244 um wide (ldo_bias layout).
   End dummies of the sinks' own 40 um length doubled the row. The dummies are now 1 um long and overlap the sinks' outer vss diffusion by one contact column, and the cell is 165 um wide.

Splitting the bias mirrors into 2 um fingers moved the bias by 4% (ldo_bias bench).
   XM1 and its copies went to two fingers so that each island ends on its rail, against XM2's 4 um fingers, and lv current per width follows finger width: 49.8 to 47.7 nA at tt, 28.6 to 27.6 nA at slow_cold, 98.9 to 93.5 nA at fast_hot. This is kept; the slow_cold figure still clears the 25 nA guard.

Ten straight segments of the bias resistor gave 1.3% more current (ldo_bias lvs).
   Ten 46.8 um segments are 468 um, while ``l=46.8u b=9`` simulates as about 474 um of body. The segments are 47.4 um and the schematic says ``l=474u b=0``, 1.535 MOhm at tt, as before.

The generator's 1:15 mirror could not be interdigitated (ldo_mlg layout).
   With a one-finger diode, the diode's drain on nm had to share diffusion with a dummy, an extra device on the replica's drain. The mirror is now 2:30 fingers with both diode fingers on nm. The diode runs at half its former density, nm sits 20 mV lower, and I_LOW over the pass device's ceiling current rose by about 4% (4.21 to 4.39 at tt, 2.88 to 3.15 at fast_hot).

The limit's Miller capacitor led vea over the input pair (ldo_core layout).
   The capacitor sat beside the pair, and its Metal4 lead to the vea trunk crossed the pair's fingers. It now sits below the pair, and the script's finger map prints what crosses each matched group.

The pass array's first layout fault moved no row (ldo_pass faults).
   Stripes drawn on Metal3 alone, and then stripes and spines on Metal3 alone, raised the wiring's share of V_SD from 1.85 to 2.81 and 2.39 mV at slow_cold, inside the 3 mV row, because most of the drop sits in the cuts, not in the metal (and moving the port labels to Metal3 moved the point the extraction measures from). The fault is now one contact and one Via1 a strip where three and two fit: 3.04 mV.

The regulator's rows took 53 minutes with the pass array extracted with resistance (whole CI run).
   Magic's resistance extraction gives the pass array 5,448 resistors, and a start-up run at tt took 50 s against 23 s with capacitance only. Counting the false operating points below, the rows of the whole run took 3,191 s and its faults 837 s, against 473 s and 295 s before. The regulator's configuration now extracts the pass array with capacitance only; its own configuration keeps the resistance, and its pass_vsd_wiring row holds the straps' share of the dropout.

The drawn regulator lost its operating point at slow_cold (loop, inner, refopen and model benches).
   With every leaf extracted, the zero-load point at slow_cold carries sub-pA currents, and the default solver's gmin and source stepping failed and fell back to a transient operating point: VOUT at -0.4 to -1.6 V, or a loop at 1.32 V whose amplifier had no gain (3.6e-6 at 0.01 Hz, against 1,243 on the earlier design at the same DC point). Swapping any one leaf back to its schematic did not settle it. A 1e14 Ohm shunt on every node (10 fA a volt) in the configuration's options lets the solver find the real point (loop gain 995 there); 1e12 Ohm found a wrong one (0.25), so the shunt is kept as small as that.

The open-reference bench still found a dead regulator at slow_cold (refopen).
   It solved two regulators in one matrix, one of them with a floating reference pin, and drew 1 mA with a current sink, which allows a state with the output below ground. The two regulators now have their own supplies and are solved one at a time with the other unpowered, and the 1 mA is a resistor.

The vea fault's patch lost its first lines and signoff refused it (faults check).
   The patch was written again after the core was redrawn, by a shell line that read its first lines from the file it was writing. It is written from a copy now, and its first lines say again that it is a deliberate test bug. The same redraw had left the fault too weak: vea's wiring rose only from 21.6 to 58 fF with a 2 um trunk and to 64 fF with 4 um, and at slow_cold and 1.32 V the faulted regulator then lost its operating point instead of missing the row. The trunk is now 8 um wide and stands beyond the resistors (75 fF).

The inner-loop bench lost its operating point at zero load (inner, tt and slow_hot).
   On the drawn regulator the servo that stands in for the amplifier, with a DC gain of 1e4, left Newton no way in at zero load, and ngspice's transient fallback ended with vea on the ground rail and VOUT at 0.66 V. A gain of 1e3 converges directly at every corner and leaves VOUT within about a millivolt of VREF, well inside the guard's 20 mV.

``make`` exited 0 on a fresh clone although the budget bench failed (make, empty HOME).
   The budget bench reads the gm/ID tables, which only ``make test`` built, and each bench's output went through ``grep``, whose status hid signoff's. The ``sim`` target now depends on the tables and the layout, keeps each bench's log, and stops when a bench gives no value or signoff reports an error. A missed row (ea_gain_5ma) is printed and does not stop it.

The short-circuit case stopped the fbb bench with "timestep too small" (fbb, tt).
   The short through 10 mOhm at 270 us dumps the output capacitor in nanoseconds, which a 0.5 us step limit could not follow. The transient now runs with a 50 ns step limit, as the limit bench does, and takes 58 s at tt.

The restart bench refused its own hold level (restart, tt).
   The sweep picked the highest input with the bias below a tenth of its design current (0.25 V at tt), while the transient checked the bias against a tenth of the operating point's own current, slightly lower. Both now use a tenth of the design current.

Benches and tools
-----------------

The ripple bench took 12 minutes at slow_cold on the extracted core (CI run).
   The extracted core brings every finger as its own device and many small wiring capacitors, and ngspice's default sparse solver spends about 0.1 s on each matrix factor there; the operating point alone took 1,600 iterations. KLU factors the same matrix about 20 times faster, with the psr, loop and ripple figures equal to four digits, but it gave up on some operating points that the default solver finds: the loop bench at zero load left VOUT at 0.17 to 0.27 V at ss, -20 C and 1.1 V, with wcs and with bcs resistors, even with a 1e14 Ohm shunt on every node. We keep the default solver and a CI run of about 18 minutes, which the slow_cold ripple run sets.


A reason beside a device broke the netlist.
   ngspice reads ``*`` as a comment only at the start of a line, and signoff's netlist reader does not take ``$`` or ``;`` comments either, so the last word of the reason was read as the subcircuit's name. Each reason now has a line of its own under the device.

The inner-loop bench found a false operating point at slow_cold and 5 mA.
   Its servo, which stands in for the amplifier, had a DC gain of 1e6 and the operating point converged with vea on the ground rail and VOUT below zero; the phase margin it printed came from that point. The bench now writes its operating points through the regulation guard, which caught it, and the servo's gain is 1e4, which converges to the same vea as the whole regulator (0.28 V).

A planted latch was not caught.
   The bench's script refused the figure with an exit status, which signoff counts as a crash rather than a failed row. The regulation bench now reports the error of a point outside the window.

A comparison in a ``let`` wrote a file.
   In ngspice's control language ``>`` is output redirection, so ``let sign = x > 0`` wrote a file named 0. The figures are now computed in Python.

Vectors vanished between analyses.
   A vector made with ``let`` belongs to the plot of the analysis before it and is gone after the next one. Each deck writes its data with ``wrdata`` straight after its analysis.

The first diode figure had the wrong sign and counted charging current.
   The bench read the bulk current of a copy of the pass device whose well followed MP's, so in the transients it measured the copy's junction capacitance charging, and it took the reverse direction as positive. The diode current now comes from the copy's static curve against V_SB, read at the largest V_SB of the run, with forward current positive.

The first noise deck printed noise figures that no row asked for (noise bench).
   The deck printed ngspice's noise totals with ``print``, and signoff judged every ``name = value`` line on the run's output as a figure. The deck now writes the spectrum and ngspice's own integral with ``wrdata`` and every device's contribution to a binary rawfile, and only the bench's script prints figures.

ngspice gate capacitance about 3.7 times too small.
   The ``cgg`` operating-point value leaves out the overlap capacitance; the tables use ``cgg + cgsol + cgdol``, checked against an AC measurement.

Error budget
------------

The tables stopped short of the budget's devices (``make budget``).
   The input pair's source sits near 0.5 V, the shaper's cap device has its well up to 0.4 V above its source, and the shaper's replica runs in triode with 10 to 30 mV across it, all outside the first grid. The tables now reach V_SB of -0.7 V (NMOS) and -0.4 V (PMOS), V_DS of 20 mV, and L of 0.25 and 0.35 um, the lengths of the amplifier's loads and pair. At 10 mV the long devices failed the tables' own g_m check, so the budget scales the lowest row by the weak-inversion drain law below 20 mV.

An ideal 1 mA sink held the budget bench in one operating point for 70 s (budget bench, tt).
   As in the offset bench, the sink leaves the solver a second solution with MP off. The bench carries its 1 mA and 5 mA in resistors, and the budget counts the resistor's conductance at the output.

The budget's sigma was 1.83 mV against 1.59 mV from the first mismatch run (budget bench, tt, 21 of 30 samples).
   The kit draws L and W of every instance, and the extracted core has every finger as its own instance, so these absolute errors average over the fingers. The budget now divides them by the root of the finger count, which gives 1.80 mV. The rest of the gap lies within the run's standard error.

The first mismatch run of the budget bench lost 9 of 30 samples.
   The bench failed a run on any "singular matrix" line, which ngspice also prints during gmin stepping on the way to a good operating point. The bench now fails on errors, aborted analyses and failed convergence, and the regulation guard catches a wrong operating point.


Behavioural model
-----------------

A servo on the sense input put every block operating point through gmin stepping and source stepping (model blocks, tt).
   The first block bench held VOUT with a voltage source and set the load with a behavioural servo of 1e7 V/A on the sense input. Newton failed from the start on that gain, and the deck took 2 minutes. The block bench now opens the loop at the feedback gate as the loop bench does and holds the output with 1 F, so the operating point is the regulator's own and converges as quickly (37 s for six loads at tt).

Three real zeros could not follow the ripple path at light load (model fit, 0 and 1 uA).
   The share of the input ripple at the amplifier output swings from +0.9 to -1.1 through a notch near 400 kHz, which needs complex zeros. Each response is now fitted with a quadratic numerator over three real poles, weighted so that a notch below a hundredth of the low-frequency value does not steer the fit. The worst weighted error at 1 uA fell from 14 dB to 2.9 dB.

A far pole at the end of a chain blew up the model's .ac (model deck, 1 uA).
   The model takes a response's numerator from the derivatives of the last two nodes of its pole chain, so a pole at 3 GHz there multiplied small node differences by 2e10. The fit now sorts its poles so that the chain ends on the two lowest.

The model's loop gain at 10 uA rose to 218 dB above 10 kHz with all loads in one deck (model deck, tt).
   With the eight operating points as eight copies of the model in one matrix, ngspice's .ac lost the light loads' response, while the same copy alone matched the fitted equations. Each operating point now has a deck of its own.


Macro feed, LEF and matched groups
----------------------------------

Three TopVia1 cuts a side fed the pass device (macro layout).
   Every milliamp of MP passed through three cuts on VIN and three on VOUT, 1.67 mA a cut at 5 mA against the kit's 1.4 mA and 9.5 mA a cut into a 28.4 mA short, and at 2.2 Ohm a cut they added about 0.73 Ohm a side. Each spine now carries a TopVia1 array over its whole length (168 cuts a side) under a TopMetal1 plate, and ``layout/ldo.py`` prints every layer of the VIN and VOUT paths with its current at 5 mA and 28.4 mA beside the kit's limit, which a test reads.

The netlists held no resistance between the macro's pins and MP (cells/ldo.spice, pass_vsd_wiring).
   The top level had an estimated 0.05 Ohm at the drain and nothing on VIN, and pass_vsd_wiring measured from one spine to the other. The macro is now extracted with resistance, and ``layout/wire_loads.py`` reduces each of the VIN and VOUT networks to the resistance from the pin to MP's fingers at equal finger currents (0.193 and 0.225 Ohm, array included). The pass device's row adds the macro's share beyond its own spines, 98 mOhm, so it reads pin to pin: 2.39 mV at slow_cold.

The macro's LEF listed every shape of a pin's net as the pin, down to GatPoly (5,602 rectangles), with no use on VIN and VOUT and no direction (signoff lef check, by reading).
   The pins are now drawn as pin shapes on the metal's pin datatype round their labels, and Magic writes them alone with ``lef write -hide``. Magic's obstruction types are locked in the kit's technology and need ``tech unlock`` before they can be painted, and ``-hide`` does not cut a pin out of a painted obstruction, so ``layout/lef.tcl`` paints them over the whole macro and clears each pin's own layer round it by that layer's spacing. TopMetal1 over the channel and all of TopMetal2 are now obstructed.

The load quad, mirror_n, the tail mirror and the floor were called common-centroid but were not (layout/ldo_core.py group print).
   XM3 sat at 16.53 um against XM4 at 19.005 um, 3.9 fingers apart, and mirror_n's two devices 1.17 fingers apart; mirror_p was 0.29 fingers off. With drain pairs sharing diffusion, no order of 3 and 4 fingers or of 2 and 5 puts two devices on one centroid, so the small groups are now searched over finger order and orientation and take one diffusion break each, and the larger ones over pair orders with a rail dummy between pairs where parity needs one (two in mirror_p). Every group now holds its centroids within a tenth of a finger, which the layout test checks from the script's group print. The core grew from 93.5 x 207.1 um to 97.2 x 207.9 um, and the macro to 52,511 um2.


Inner loop, forward bias and planted faults
-------------------------------------------

The inner-loop bench held vea with an ideal source (inner bench, every corner).
   A behavioural servo stood in for the amplifier, so inner_pm was measured with vea at zero impedance and its wiring and the amplifier's output resistance shorted. The bench now runs the whole regulator with the amplifier and shaper from their schematics on the bias and the 100 kOhm reference, closes the main loop at DC through 1 GH and opens only the inner loop at the feedback device's gate. inner_pm moved from 81.9 to 79.9 degrees at tt and from 71.8 to 70.5 at slow_cold.

A 1 F hold on the amplifier's input left the inner loop's AC solution as noise (inner bench, slow_hot, 1 and 10 uA).
   The loop gain jumped between exactly -1 and values of 30 dB from one frequency point to the next, and inner_pm read -720 degrees. Without the hold the input sits on its own capacitance above a few tens of Hz, and the curves are smooth at every corner.

The forward-bias diode current came from a probe device with the kit's default junction areas (fbb bench, fast_hot).
   The probe's static curve was read at the largest V_SB of the run, which is a spike of about 6 ns as the short begins, and gave 32 uA. The bench now reads the current in the line to the pass device's well and averages it over the last 10 us of the short, where V_SB has settled. The drawn array then carries 9.5 nA at fast_hot and 21 nA at slow_hot.

The planted fault vea_long_way is lost rather than missed (loop bench, slow_cold).
   At 1.32 V the faulted regulator's zero-load operating point is reached only by ngspice's transient fallback, and at 1.0 V it has no loop gain, so both runs give no figure. The DC netlists of the faulted and clean core are the same, so this is the solver's path. The loads that do converge miss ea_pole (2.88 at 5 mA and 1.32 V, against 4.20 clean). A plain capacitor added to the clean extraction does the same at 1.32 V (45 fF on vea, or 25 fF on each of da and db), so any layout fault that the loop bench judges at slow_cold met it. Both were the gmin that source stepping leaves behind (see Zero-load state at the cold corners below). With gmin mended the faulted loop bench gives its figures at slow_cold with no fallback, and ea_pole reads 2.89 at 1.32 V (the faults check of the CI run behind the README's results), so the fault is caught.


Zero-load state at the cold corners
-----------------------------------

A transient from the zero-load operating point ran off it at slow_cold and at tt, -20 C (quiescent bench, extracted).
   The pass gate fell from 0.838 V to 0.767 V within 2 ms and the generator's ng from 0.892 V to 0.829 V, then the amplifier railed and VOUT climbed for seconds, while a 10 us ramp of the input reached the same node voltages and held them. Every one of these operating points came by ngspice's source stepping, and source stepping ends by setting the diagonal gmin of every node to the gmin option without setting it back, so the transient that follows runs with 1e-12 S from every node to ground, a hundred times the 1e14 Ohm shunt that the operating point was solved with. The pass gate has 306 nodes in the extraction (each finger's inner gate), so it lost 0.26 nA to ground, and the generator's ng lost 31 pA over its 35 nodes. At the cold corners the buffer holds the gate at zero load with less than that. A three-resistor deck shows the same thing: a 1e11 Ohm divider reads 0.4998 V at the operating point and 0.4760 V in the transient after source stepping.
   The regulator's configuration now sets gmin to 0. What source stepping leaves on the diagonal is then at most the shunt itself (true gmin stepping, which runs first, sets it to 1e-14 S). The same 2 ms transient holds the gate within 11 uV, and the quiescent bench settles at slow_cold (0.275 uA) and at tt, -20 C (0.394 uA).

gmin at 0 doubled the time of every operating point and lost one (whole CI run, loop bench, slow_cold, 1.32 V).
   With gmin at 0 the dynamic gmin stepping of every operating point took about twice as long (the budget bench's two decks at tt, 120 s against 68 s), so the regulator's rows took 34 minutes, and at slow_cold and 1.32 V neither gmin nor source stepping reached the zero-load point, so the loop bench took the transient fallback and the guard refused the run. gmin at 1e-14 S was as fast as the default but lost the same point. gmin is now 1e-13 S, which leaves at most 26 pA on the pass gate after source stepping: the loop bench gives its figures at slow_cold at all three inputs (78.3 degrees at 1.32 V) with no fallback, and the quiescent bench's transient from the slow_cold operating point moves VOUT by 0.58 mV/s at 1.0 V, against 4.2 mV/s with the default.

The planted fault mlg_replica_ratio gave no figure at slow_cold (whole CI run, faults check, model bench).
   Under the fault the blocks do not regulate, so the model bench prints only the model's zero-load output, but it still ran every load's model card, and the card for the 1.0 V, 5 mA point, taken from a block point far from any state the faulted regulator holds, reached its operating point only by the transient fallback. The guard then refused the whole run, and the fault counted as not caught. The bench now runs only the zero-load card where a block point does not regulate (every card still runs for ``make sweeps``), and the fault reads 1065 mV at slow_cold.

The open-reference bench gave its slow_cold figures from ngspice's transient fallback (refopen bench, extracted).
   With the reference pin open and no load, the output settles where the pass device's leakage at the gate's ceiling meets the generator's sink, and at slow_cold neither Newton nor gmin or source stepping finds that point. ngspice then ran its transient fallback (0.137 V), and the bench took it as the operating point, along with the reference pin's drop from an earlier, sound point in the same run. The benches now refuse any run whose log holds the fallback, and the open pin has a deck of its own (openref), so the drop keeps its figure. The open pin's zero-load point at slow_cold is still out of the solver's reach: a start from the end of a 0.1 s ramp (55.9 mV) and a continuation in the load both fail past 8 MOhm, and a 2.5 s ramp reaches 60.8 mV, still rising 2 mV/s.
   The open pin's zero-load state now comes from a transient: a 10 us ramp and 3 s on 1 nF in place of 1 uF, judged where the output has stopped moving (below 1 mV/s, 1 pA into 1 nF). The state is a DC one, so the capacitor only sets how long the sub-nA currents take to reach it. At tt, slow_hot and fast_hot the transient ends within 0.5 mV of the operating point (86.7, 47.2 and 87.2 mV), and at slow_cold it settles at 343 mV, far above what the 2.5 s ramp on 1 uF had reached.


The model over the whole range
------------------------------

The model's operating point from ngspice's default start sat at -3.9e12 V (model decks, tt, 1 mA).
   Starting from zero, Newton drove the output below ground, where the pass device runs at the current limit and the generator's sink has saturated, so nothing in the model held VOUT and the node floated on gmin alone; at that size the convergence test, relative to the node voltage, accepted it. A forced-output sweep showed the model's own characteristic to be sound (2 mA out at 0.800 V, none at 0.803 V). The model now carries the two drain junctions on VOUT that the macro has, the pass device's into its well and the generator's into the substrate, and every operating point of the comparison decks converges from the default start.

The model read 58.7 dB at 10 kHz, 1 mA and 1.32 V, against the transistors' 54.0 dB (model bench, tt).
   Each fitted point's share of the model moved with the input, so in an AC run the input itself moved the shares, and the difference between the 1.1 V line and the 1.32 V line, taken at the same state, entered as a second path from VIN (about +0.16 on alpha). At 1.3201 V, where the share is clamped, the model read 54.2 dB. The shares now follow the load index and the input through filters that are slow for small signals (10 Hz) and fast for large ones, and the model reads 54.17 dB at 1.32 V and moves smoothly between the fits.

The model's start-up settled 160% late (model bench, tt).
   With the share filters at 1 kHz the load index stayed at its zero-load value through the whole start-up, and the model ran the 1 mA regulator on the zero-load point's lines. With the tracking filters above the settling time is 50.6 us against the transistors' 57.4 us. The current limit is now also scaled by the pass device's channel-length modulation between the short, where it is fitted, and VOUT during the start-up, as the drawn limit trips on a replica whose V_SD does not move with VOUT.

The pass device's DC sweep at ss, -20 C reached one operating point by ngspice's transient fallback (model bench, slow_cold and slow_hot).
   The sweep began at the gate fully on and the drain at 0 V with the well 0.25 V below the source, where neither gmin nor source stepping converged. The gate now sweeps from off to on, so every sweep starts from a device that carries no current.

A slew limit on the model's amplifier output made its operating points unsolvable (model bench, tt and slow_cold).
   The slew node's tanh had a small-signal width of 34 uV, and from the simulator's default start its current saturated at once, so every operating point came by the transient fallback. The node now follows its input linearly in any static analysis (Verilog-A's ``analysis("static")``), which gives the same operating point, and slews only in the transient.

Waking the model's bias at the input where a ramp shows it up left the model unregulated at 1.0 V (model bench, slow_cold).
   The bias block, ramped in 10 us, reaches half its current at 1.0 V at slow_cold, so a wake threshold there left the bias half awake at the corner's 1.0 V. The ramp's delay is a lag, not a threshold: the model now wakes behind a fixed 0.7 V threshold with the lag that the ramp shows.

The planted fault mlg_replica_ratio no longer moved the model's zero-load output (model bench under the fault, slow_cold and tt, run outside CI).
   The generator with a tenth of its replica still holds the output at zero load in the block bench's DC point at these corners, and the model over the whole range now follows that point, so it read 1.6 mV at slow_cold and 2.6 mV at tt against 1.5 and 2.5 clean; the old model's 1065 mV came from a zero-load card taken far from its point. The fault is what P5 guards against, a cell change that must reach the model, so it is now judged by model_card_drift: 179 parameters of the slow_cold extraction moved by more than 1% from the committed card under it (the generator's current at -20 C from 2.3 to 1.2 nA). In the faults check the faulted regulator then gave no model at all: at tt one block point came by the transient fallback, and at the other three corners the amplifier's output did not move after the zero-load step, so the bench stopped with no figure, which does not count as caught. The bench now runs the pass device's sweeps and the generator, at the nominal input with VOUT at the reference, before the block points, and when the extraction stops it prints the drift over the parameters that it extracted, with every other row left without a value.

The drawn regulator's ground
----------------------------

The drawn macro oscillated at 2.5 and 5 mA (kick bench on the macro extracted flat with resistance, before the repair, tt, 5 mA: 547 mVpp on the pass gate at 3.2 MHz 15 to 20 us after the kick).
   The reference filter's plate returned to the core's ground, which reached the VSS pin through 0.24 um tracks and trunk, single cuts and one 0.5 um line across the routing channel. The plate sat 55 Ohm from the pin and shared 15 to 22 Ohm with the sources of the amplifier's and the buffer's mirrors, so above the filter's 0.4 MHz corner the inverting input followed a ground that carried the load-tracking currents, and a second loop closed from vea through them. VOUT moved by only 1 mV at 3 MHz behind 1 uF, and every regulator row simulated the leaves on an ideal ground, so no row showed it. The plate now has a return of its own (vss_ref) to the VSS strap. Widening the core's ground alone (1 um trunk, 0.5 um tracks, two cuts a crossing, a 2 um channel line, 10.9 to 30 Ohm from the pin) was not enough: with the plate still on it, pm_slow_high_input read 43.3 degrees and ea_pole 2.70 at slow_cold and 1.32 V. The regulator's rows now simulate the core with its supplies extracted with resistance, the macro_kick row runs the kick at every corner, and filter_on_core_ground plants the old return. On the widened ground that return reads ea_pole 2.81 and a phase margin of 49.5 degrees at slow_cold and 1.32 V (loop bench in the faulted copy), so the fault is judged by ea_pole; in the first whole CI run it was judged by pm_slow_high_input, which it does not miss.

With the core's supplies extracted with resistance the loop bench's zero-load point at slow_cold and 1.32 V came only from ngspice's transient fallback (loop bench, slow_cold, 1.32 V).
   With the default solver the fallback left VOUT at 0.21 V at every gmin from 5e-14 to 2e-13 S and with more iterations, and lowering the supply lines' resistance did not help. KLU's source stepping finds the point (0.8016 V), so the regulator's configuration runs KLU. ngspice runs no .noise under KLU, so the noise deck selects the default solver for itself.
   Magic's extraction with resistance also splits the core's wells and substrate into pieces of 1 kOhm to 1e11 Ohm, and gives milliohm pieces on the metal. Kept, they left the loop bench at slow_cold, 1.0 V and 1 mOhm of ESR without an operating point under KLU. Only the metal's resistance from 0.05 Ohm to 1 kOhm is now kept, and that point and the 1.32 V one are found. The reference filter's return, kept with its 43 Ohm line, then stalled the hold bench's ramp at tt (timestep too small on vref); it carries no current and its resistance with 3.7 pF sits near 1 GHz, so it is now one node joined to the VSS pin, and 562 of the 1,807 resistors remain.
   Under KLU, in turn, three other decks failed in the whole CI run: the inner-loop bench's operating point and the restart bench's falling sweep at slow_cold came only from the transient fallback, and the hold bench's ramp stalled at slow_hot (timestep too small on vref). Each passes at every corner with the default solver, which these three decks now select for themselves, as the noise deck does.
   In the faults check the loop bench lost the zero-load point at slow_cold under vea_long_way: under KLU at 1.1 V (the fallback left VOUT at 0.064 V), and with the default solver at 1.32 V (0.19 V), while each solver found the other point. Node sets alone, more gmin or source steps, a larger gmin and another pivot threshold each still lost one of the two, and the same point could pass in one operating point and fail in the next. The loop deck now runs the default solver with a node set near regulation (VOUT and the feedback at the reference, the amplifier's output 0.37 V and the gate 0.35 V below the input, the well at the input) and up to 1,000 Newton iterations. Newton alone still fails at most points, and gmin stepping from there reaches each with no fallback (in the whole CI run of 5381b81, 7 to 13 of each run's 13 operating points went on to gmin stepping).

The sign-off's time
-------------------

The faults check ran past its 60-minute limit on model_no_ground_current (whole CI run of 5381b81 on the CI machine; 3,596 s of the 3,600 s in our whole run of it).
   In a faulted copy signoff ran the model bench's four corners one after another, 13 to 17 minutes each, and inside the bench every run waited for the one before: the pass device's sweeps, the generator, the block runs at three temperatures (70 operating points at tt, each reached by gmin stepping after Newton failed from cold), the pass device at every block point, the fit and the transistors' three comparison decks. The block runs and the device runs now go a temperature a run, each in its own folder, the first three at once with the pass device's sweeps and the generator; the fit shares each temperature's ten points out over three processes; and the transistors' comparison decks run at once, the quiescent transient now a deck of its own. The figures and the cards are the same: model_card_drift read 4.9e-7% or less at every corner (signoff sim of the model bench on the extracted regulator, four corners four at a time), the largest drift in the same parameter as before at each corner.
   The loop bench, which judges both layout faults through ea_pole, spent most of its time on the first operating point at zero load: up to 1,000 Newton iterations that did not converge, then gmin stepping (8.6 minutes at slow_cold and 1.0 V on the clean regulator, in our whole run of 5381b81), and it solved every operating point twice, in an op of its own and again in its ac run. It now takes its operating-point figures from the ac run's own operating point, and Newton stops at ngspice's default of 100 iterations. Over the loop bench's 16 runs on the clean extracted regulator and its 12 runs on each of the two faulted copies (decks from that run, eight runs at a time), no operating point came from the fallback, every figure equalled that run's to its printed digits but for vea_long_way at slow_cold and 1.0 V (phase margin 78.94 against 78.95 degrees, ea_pole 5.570 against 5.575), and the 40 runs took 2,107 s in all; in that run the 12 runs of filter_on_core_ground alone took 48 minutes, two at a time.
   In the whole CI run of d8c99cc the faults check took 1,468 s against 3,612 s in our whole run of 5381b81, with the same verdicts (ea_pole 2.73 under vea_long_way and 2.81 under filter_on_core_ground, model_card_drift 94.5% under mlg_replica_ratio, model_iq 99.2% under model_no_ground_current); model_no_ground_current took 1,453 s, its corners still one after another, and the two layout faults 716 and 760 s.
   Source stepping alone took the block runs at tt from 554 s to 326 s, but at slow_cold and slow_hot it lost operating points to the transient fallback, so it was left out. A fit with its Jacobian in closed form took 65 s against 113 s at tt, but moved seven parameters of the tt card by more than 1% (the well's response at zero load, where a pole sits at its bound), so it waits for the next change of the cards.
