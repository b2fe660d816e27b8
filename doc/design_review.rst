Design review
=============

The plan was reviewed before any circuit was drawn, and again by a second reading of the plan and the specification. Each finding below names the case that fails, how bad it is, what we changed, and the bench or run that now shows the case. A finding counts as closed only where that run exists and passes. Findings F1 to F6 were met while building the first cut. Figures in the rows R1 to F6 are from the schematic of the first cut. The first cut itself was then reviewed (D1 to D7), and a later reading of that work added V1 to V5; the second table covers both, with figures from the design as it now stands, the core drawn and extracted, from the whole sign-off run behind the README's results table unless the row names another run. The repairs that changed the architecture (the buffer's series RC, the limit that trips at V_GS over a resistor, the reference filter and the open-reference sink) were read by one reviewer who had no part in them, given the specification and the changed plan; the third table holds that reviewer's findings E1 to E4.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - #
     - Failing case
     - Severity
     - Fix, or why none
     - Bench or run that shows it
   * - R1
     - VREF on the non-inverting input: with a follower buffer and an inverting pass device the loop gain is positive and the output latches at 0 V at power-up.
     - high
     - VOUT on the non-inverting input, VREF through its 100 kOhm source on the inverting one (``cells/ldo_core.spice``).
     - loop bench prints ``loop_dc_sign`` = 1 at every corner; function_tt and startup rows; the planted fault ``swapped_inputs`` turns function_tt from met to missed.
   * - R2
     - A fixed floor in the buffer's output branch holds the gate below its ceiling at zero load, so MP carries microamps and VOUT rises or the minimum-load generator burns the quiescent budget.
     - high
     - No floor in the output branch; its sink follows the replica and its leakage sets the gate ceiling. The output diode has the pass device's L, so the leakage ratio holds. The minimum-load generator copies that ceiling.
     - regulation bench at every corner (function row); quiescent bench (iq, 0.62 uA at tt); the planted fault ``output_branch_floor`` turns function from met to missed.
   * - R3
     - The n-well of MP on the buffer's source node leaves the buffer's inner loop with 15 to 25 degrees of margin, and a peaking row on vgate cannot see it.
     - high
     - 3.7 pF from the well to VIN (``XCX`` in ``cells/ldo_buffer.spice``). It swamps the coupling of the gate into the well through MP's gate-to-well capacitance, which made the 6 dB peak we first saw at 100 uA.
     - buffer_peaking row (vwell over vea) at every corner; ``inner`` bench with the loop opened at the feedback device's gate (inner_pm, 61 degrees at slow_cold); ``ringdown`` bench at zero load and 5 mA.
   * - R4
     - Long output devices put the amplifier's output pole below the loop's unity-gain frequency at 100 uA to 5 mA; the plan left out g_mb and the mirror poles.
     - high
     - Short output devices and gain from the cross-coupled first stage; the load share raises the amplifier bias with the load, to a tail of about 17 uA at 5 mA (tt).
     - pm row over six loads at every corner; ``ea_pole`` row (amplifier pole over unity-gain frequency, 3.6 at tt); pm_slow_high_input.
   * - R5
     - PSR counted on 0.3 to 0.4 of the input ripple reaching the gate; with a symmetric amplifier that share is near zero and PSR had 1 dB of margin.
     - high
     - Alpha is measured and counted only as margin. The amplifier's tail cap is referred to VIN, so input ripple does not move the tail (F2). The plan's 48 dB amplifier gain is not reached (44.4 to 48.1 dB at 1.1 V), and stands in the pending list.
     - psr row at every corner (44.8 dB worst); ``ea_gain_5ma`` and ``alpha`` rows from the loop bench.
   * - R6
     - A settling test against its own final value passes a dead bias or a latched output, and an ideal sink drives VOUT below ground at power-up.
     - high
     - The start-up deck settles against the same corner's operating point computed in the deck, runs to 1 ms on an 800 Ohm load, and gives no figure unless VOUT ends within 20 mV of VREF and the bias is above half its design value.
     - startup and bias_startup rows; every bench's regulation guard in ``benches/measure.py``.
   * - R7
     - Quiescent current from a transient after a ramp measures the output capacitor's charging current, or only the bias blocks while MP is off.
     - medium
     - The transient starts at the zero-load operating point and averages the second millisecond; the figure is refused when C dV/dt exceeds 1% of the current.
     - iq row; the quiescent bench prints ``dvdt_mv_per_ms``.
   * - R8
     - At fast_hot an unlimited pass device sources tens of milliamps at start-up or in a load step, and the n-well forward bias reaches about 0.8 V.
     - medium
     - Current limit through a second replica that pulls vea up. It follows the PTAT bias, so it spreads from 12.5 mA (slow_cold) to 67 mA (fast_hot) into a short, above the plan's 12 mA; that row stands in the pending list.
     - fbb rows over the DC loads, the start-up and a load step (0.53 V and 1.3 uA at fast_hot); ``limit`` bench (current into a short and its settling).
   * - S1
     - Phase margin of slow silicon is checked only at 1.0 V, where MP is in triode; at 1.32 V it is saturated and the loop is faster.
     - medium
     - None needed: the margin holds.
     - pm_slow_high_input row, the loop bench at 1.32 V at slow_cold and slow_hot (51.9 degrees worst).
   * - F1
     - The load-tracking tail bias forms a second loop (vea, replica, tail, common mode to output) whose pole sat near the unity-gain frequency: 41 degrees at 1 mA.
     - high
     - 1 MOhm and 2 pF at the tail mirror's gate, where no DC current flows, put that loop's pole near 80 kHz.
     - pm row at every corner.
   * - F2
     - The tail cap device had its gate at ground, so the cap moved with VIN and the tail current carried the input ripple: PSR 35.9 dB at slow_hot.
     - high
     - The cap device's gate sits on a line referred to VIN.
     - psr and psr_transient rows.
   * - F3
     - That cap line was first the bias core's own mirror line; the cap device's large gate kicked the bias when the output came into regulation, and bias_startup read 112 us at slow_cold.
     - high
     - A local line in the shaper, fed from ib_ea, carries the cap device.
     - bias_startup row (15 us worst).
   * - F4
     - The current limit follows the bias, which is lowest at slow_cold; set from the typical corner it cut the 5 mA load there.
     - high
     - The limit ratio is set from slow_cold (12.5 mA into a short).
     - function row at slow_cold; ``limit`` bench.
   * - F5
     - At zero load the buffer's well is pinned at VIN by the feedback device in triode, so vwell over vea has a DC gain near 1e-4 and any capacitive coupling reads as a 25 dB peak.
     - low
     - The peak is taken against the follower's ideal gain of 1 where the DC gain is under 0.1; the inner loop is open there. The ring-down bench covers zero load separately.
     - buffer_peaking row; ``ringdown`` bench.
   * - F6
     - A bench that refuses its figure through a script error counts as a crash, so a planted latch went uncaught.
     - medium
     - The regulation bench reports the error of a point outside the window, which fails the row; it refuses a figure only for a point that sits inside the window with a dead bias or a railed amplifier.
     - the faults check of ``signoff run``; ``tests/test_measure.py``.

Review of the first cut
-----------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - #
     - Failing case
     - Severity
     - Fix, or why none
     - Bench or run that shows it
   * - D1
     - slow_cold, buffer node A at +10 fF over its 2 fF estimate: buffer_peaking 2.79 dB, inner_pm 46.5 degrees. No drawn buffer keeps node A that light.
     - high
     - 7.3 pF in series with 20 kOhm across the well in place of the bare 3.7 pF, and no capacitor at node A (``cells/ldo_buffer.spice``).
     - ``make margins`` (doc/margins.rst): node A at +30 fF with every core node at three times its estimate gives 0.73 dB and 67.4 degrees at slow_cold. buffer_peaking on the extracted core, and inner_pm on the buffer's schematic loaded with the extracted wiring of its nodes (``benches/inner.py``).
   * - D2
     - slow_cold, load past 5 mA: the limit acted near 6.5 mA, because the threshold device was not the ratio drawn (finger widths) and the 0.3 um replica had 10% sigma.
     - high
     - The limit trips at V_GS of a small NMOS over an rhigh resistor; the replica is one 1 um finger of MP; the shaper's mirrors are whole fingers of one width.
     - limit_onset (onset bench, every corner) and limit_onset_mismatch (30 samples at slow_cold, least 11.5 mA against 6.5); current_limit.
   * - D3
     - tt, 1 mA: the buffer replica carried 1.21 times its share, because replicas and MP had different finger widths.
     - medium
     - MP is 300 fingers of 1 um; every replica is whole 1 um fingers at 0.13 um, drawn with vertical gates as MP will be.
     - the onset, regulation and psr rows; ``layout/ldo_core.py`` draws the replicas in one row with MP's finger.
   * - D4
     - slow_cold, 1.32 V: the amplifier pole at 1.76 times the loop's unity-gain frequency; the row was judged only at each corner's own input.
     - medium
     - The row ea_pole now spans 1.0, 1.1 and 1.32 V. The limiting pole was the inverting input, which follows the tail through the pair's gate capacitance into the 100 kOhm source: a 3.7 pF reference filter in the core, the pair at 0.35 um and the tail at 2.5 times its reference. C_EA is listed part by part in ``cells/ldo_ea.spice`` (59 fF with 24 fF of extracted wire). The plan's 48 dB amplifier gain is not met and is recorded in three attempts.
     - ea_pole on the extracted core at every corner; ``make margins`` (4.0 at three times the wire loads); ea_gain_5ma with its records under ``doc/attempts/``.
   * - D5
     - tt and fast_hot, reference pin open: the amplifier's gate leakage lifts the pin and VOUT to 0.91 and 1.07 V.
     - medium
     - A two-step divider from the ib_ea line sinks 20 to 400 pA from the pin (``cells/ldo_core.spice``).
     - reference_open (VOUT at most 0.82 V with the pin open) and reference_load (drop across the 100 kOhm source at most 100 uV), refopen bench, every corner.
   * - D6
     - Offset shares: 0.5 to 0.6 mV sigma from each of the input pair and the load quad.
     - for the layout
     - Input pair and load quad in ABBA order with the odd fingers at the ends, output mirrors interdigitated, dummies at the row ends.
     - vout_error (tt) and vout_error_corners (the other three corners), 30 samples on the extracted core. The mismatch model draws per device and does not see placement, so the common centroid itself is shown by the layout script, not by a run.
   * - D7
     - 1.0 V input, 5 mA: PSR to 50 kHz of 27 to 38 dB; the pair leaves saturation.
     - product
     - Stretch row psr_low_input; one recorded attempt (the shorter pair and the reference filter lift slow_hot from 26.7 to 30.9 dB, ``doc/attempts/psr_low_input.rst``). The datasheet will state PSR against input.
     - psr_low_input (stretch), psr bench at 1.0 V.
   * - V1
     - Once the core has its layout key, a fault that patches only a core schematic changes nothing.
     - high
     - Both circuit faults patch the layout script as well and rebuild the layout (``build = "make layout"``).
     - the faults check of ``signoff run``: swapped_inputs fails function_tt, output_branch_floor fails function.
   * - V2
     - Every replica at 5 um fingers would add about 9 fF to vea, and a 1:1000 replica cannot be a whole finger.
     - high
     - MP's finger is 1 um, so the replicas add 1.2 fF a finger; the limit replica is 1:300.
     - the C_EA list in ``cells/ldo_ea.spice``; ea_pole on the extracted core.
   * - V3
     - Onset at least 6.5 mA at slow_cold and short at most 25 mA at fast_hot cannot both hold with a PTAT threshold that spreads 5.4 times.
     - medium-high
     - Threshold V_GS over an rhigh resistor, whose corners cancel at the four corners of the specification (short 18.4 to 20.9 mA, onset 11.7 to 16.7 mA). At the crossings they need not cancel (E1, E2).
     - current_limit and limit_onset at every corner; ``make crossings`` (doc/crossings.rst).
   * - V4
     - Model agreement at 10 kHz and 1 mA sits where the loop gain is large, so the output capacitor and the poles move the PSR there by under 0.01 dB. A model with wrong dynamics would pass and then feed the long records.
     - medium
     - The model takes every block response with its poles and zeros from the block benches, at six loads, and three project rows compare it with the extracted transistors where the dynamics count: PSR at 10 kHz and 10 uA (loop gain near one), PSR at 1 MHz and 5 mA, and the phase margin at each of the six loads. On the first run at the four corners the worst differences were 1.6 dB, 0.14 dB and 1.7 degrees.
     - model bench at every corner: model_agreement, model_psr_points (which holds the 10 uA point within 1 dB, in place of the former model_psr_10ua), model_psr_1meg and model_pm rows.
   * - V5
     - A layout fault on an unlabelled net cannot be probed, one without a rebuild keeps the old GDS, and a slip smaller than the margin moves no row.
     - medium-high
     - Every probed net is labelled in the core's top cell. The layout fault vea_long_way patches the layout script and rebuilds it; it draws vea like a supply, which takes its wiring from 24 to 86 fF and the amplifier pole at slow_cold and 1.32 V from 4.3 to 2.8.
     - the faults check of ``signoff run`` (vea_long_way fails ea_pole).

Review of the revised plan
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - #
     - Failing case
     - Severity
     - Fix, or why none
     - Bench or run that shows it
   * - E1
     - ff, 85 C, wcs resistors (a crossing): V_GS over R does not cancel, and the onset fell to 5.7 mA at 1.32 V and about 5 mA at 1.0 V, inside the rated load.
     - high
     - A shorter sense resistor raises the trip by 1.28 times: the onset there is 7.2 mA and the PSR 45.7 dB.
     - ``make crossings`` (onset, psr and regulation at fast_hot_wcs).
   * - E2
     - ss, -20 C, bcs resistors (a crossing): the current into a short reaches 25 to 29 mA, above 25.
     - high
     - None that keeps E1 closed. V_GS over R spreads about 3.5 times over the crossings, while the onset and short rows together allow about 1.8 times (the reviewer's figure, with the onset-to-short ratio and the replica's change with input taken out). The short is 28.4 mA there at 1.0 V input after E1's fix, and the case stays open in the pending list.
     - ``make crossings`` (limit at slow_cold_bcs).
   * - E3
     - ff, 85 C, 1.0 V (a crossing): the limit's 1 um pull-up gives at most 35 to 38 uA, against an amplifier sink of up to 51 uA, so the limit loses and the short reaches 51 mA.
     - high
     - Pull-up in four 1 um fingers: 22.6 mA into a short there.
     - ``make crossings`` (limit at fast_hot_low).
   * - E4
     - Light load, node A: the reviewer's own stand-in bench read 42 to 49 degrees at +40 to +100 fF, against a claim of +100 fF.
     - medium
     - None needed for the required +30 fF. The project's inner bench on the buffer's own schematic reads 67.4 degrees and 0.73 dB at slow_cold with node A at +30 fF and every node at three times its estimate, and 53.6 degrees and 2.22 dB with +100 fF, which is the edge. The claim is stated that way in doc/margins.rst.
     - ``make margins`` (cases both and na_100f_x3).


Review of the drawn core, the model and the datasheet
-----------------------------------------------------

The landing of the drawn core, the model and the datasheet was read and run outside CI, and the findings below were repaired when the rest of the regulator was drawn. Figures are from the whole CI run behind the README's results table unless the row names another run. The model's findings (M1 to M4) were repaired with the model over the whole range, and their rows are in the table "Review of the model" below.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - #
     - Failing case
     - Severity
     - Fix, or why none
     - Bench or run that shows it
   * - L1
     - The input pair was drawn AABBBBAA with its end diffusions on tail and its dummies apart, so two of XM1's fingers sat on a diffusion end and none of XM2's, and the vref trunk crossed XM2's drain.
     - medium
     - The pair and the load quad end in dummies that share their end diffusions (gates on the rail; they stand in the schematic, because their drain and source are a live net). No trunk or Metal4 lead crosses either group; the limit's Miller capacitor, whose vea lead crossed the pair, moved beside the mirrors. The pair reads D 1 1 2 2 2 2 1 1 D with both centroids at 3.800 um.
     - ``layout/ldo_core.py`` prints each matched group's finger map, centroids and what crosses it, and ``tests/test_layout.py`` reads that print; vout_error and vout_error_corners on the extracted regulator.
   * - L2
     - The single replicas of MP (XM11 for the buffer share, XM31 for the limit) were end fingers of their island.
     - medium
     - The replica island ends in dummies with their gates on vin that share the replicas' outer drains: D 11 29 29 29 29 29 29 31 D.
     - the same print and test; limit_onset and follower_offset on the extracted core.
   * - L3
     - The buffer's 1:1 sink mirror XM13:XM14 was not interdigitated; XM14 stood alone 8.7 um away.
     - medium
     - One island, D 13 14 D, sharing its vss diffusion, with end dummies on na and vgate.
     - the same print and test; follower_offset of the core's own configuration (-18.74 mV at fast_hot against 30).
   * - L4
     - The core was 39,470 um2 with 39% empty, vea ran 104 um because the limit's pull-up sat in another row, and vref and vwell ran the full height.
     - medium
     - The pull-up sits beside the mirrors, the capacitors lie over the device rows (MIM on Metal5 and TopMetal1 over rows routed on Metal1 to Metal4), the cap device is folded into ten rows and the shaper into two, and the resistors stand beside the narrow rows. The core is 93.5 by 207.1 um, 19,359 um2, half of what it was rather than the third aimed at: the 8,800 um2 of MIM and the 60 um reference sink device set the floor of this row plan. Extracted wiring: vea 21.5 fF (24 before), vref 27.3 fF, vwell 44.9 fF.
     - ``make layout`` prints the area; ``python3 layout/wiring.py`` on the core's extraction; ea_pole, inner_pm and buffer_peaking on the extracted regulator.
   * - H1
     - The README and the datasheet named every row "extracted core" while signoff labelled it schematic, because the bias, the pass device and the generator were schematics.
     - medium
     - Every leaf is drawn and has its layout key in the regulator's configuration, so signoff labels every row from the extracted netlists. ``make results`` prints signoff's own label beside our words for each row.
     - the results table's source column, from values.csv of the whole CI run.
   * - C1
     - A short at the output lifted V_SB of MP to 0.55 V at entry, while the fbb rows reported 322 mV.
     - low
     - The fbb bench shorts the output through 10 mOhm at 270 us, after the load step, and reports V_SB at the short's entry apart and in the worst figure.
     - fbb_vsb and fbb_diode: the short's entry sets the worst V_SB at both hot corners, 450 mV at slow_hot and 650 mV at fast_hot, for about 6 ns; the current in the pass device's well line over the settled short is reported as fbb_diode (see Z6).
   * - C2
     - A brown-out to 0.5 V never stopped the bias, so no restart from a dead bias was run.
     - low
     - The restart bench sweeps the input down to find where the bias falls below a tenth of its design current at the corner (0.25 V at tt), starts there and ramps the input back in 10 us.
     - restart row (at most 500 us) at every corner.
   * - N1
     - ``make`` on a fresh clone ran the budget bench without the gm/ID tables and still exited 0, because each bench's output went through grep.
     - medium
     - ``make sim`` depends on the tables and the layout, keeps each bench's log and stops on a bench that gives no value or an error.
     - ``make`` on a fresh clone; the failure note in doc/failures.rst.
   * - P4
     - 1 mV of metal at 5 mA is 0.2 Ohm, which contacts and Via1 use up alone, a capacitance-only extraction never shows it, and straps for 25 mA fall short of the 28.4 mA short recorded at a crossing.
     - medium
     - The pass array's straps, contacts and vias are sized for 28.4 mA against the kit's current limits, and its own configuration extracts it with resistance. Its row pass_vsd_wiring holds the drop from the VIN pin to the VOUT pin, the macro's straps included, within 3 mV of the schematic: 2.39 mV at slow_cold and 2.32 mV at slow_hot. The regulator's configuration extracts the pass array with capacitance only (a whole run with resistance took 53 minutes for its rows, against 16 minutes without), and ``cells/ldo.spice`` carries instead the pin-to-finger resistance of each side from the macro's extraction with resistance (see Z4), so the dropout row holds the wiring's drop as one resistor a side.
     - pass_vsd and pass_vsd_wiring in the pass device's configuration; its layout fault pass_few_cuts (3.58 mV at slow_cold) fails pass_vsd_wiring.

Review of the drawn regulator
-----------------------------

The drawn regulator was read and run outside CI once more: the macro's GDS and LEF against the kit's current limits, the flat extraction net by net, the matched groups' centroids, zero-load transients of seconds at the cold corners, and the planted layout fault's own runs. Figures are from the whole CI run behind the README's results table unless the row names another run.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - #
     - Failing case
     - Severity
     - Fix, or why none
     - Bench or run that shows it
   * - Z1
     - At slow_cold and at tt, -20 C a transient started from the zero-load operating point left it at once (the pass gate fell 70 mV in 1.5 ms and VOUT then climbed 4.2 mV/s), while a 10 us ramp and a release from 5 mA reached the same node voltages and held them. The quiescent bench refused both corners and the loop bench found no 0 dB crossing at tt, -20 C.
     - medium
     - ngspice's source stepping leaves the gmin option on the diagonal of every node for the rest of the run, so the transient after a source-stepped operating point ran with 1e-12 S on each of the pass gate's 306 extracted nodes (0.26 nA). The regulator's configuration sets gmin to 1e-13 S (26 pA); 0 did the same job but doubled the run time and lost the zero-load point at slow_cold and 1.32 V. The open pin's zero-load state, which no solver reaches at slow_cold, comes from a settled transient on 1 nF.
     - hold_error and hold_slope at every corner (2.5 s at zero load after a ramp and after a release from 5 mA); iq_corners from the same runs; the quiescent bench at -20 C (``signoff sim signoff/ldo.toml quiescent --corner slow_cold,tt --at temp=-20``) and the loop bench at tt, -20 C (82.1 degrees), run outside CI.
   * - Z2
     - The planted layout fault vea_long_way was not caught, and its pending reason was untrue: at slow_cold the faulted loop bench's zero-load point came from ngspice's transient fallback, which signoff only notes.
     - high
     - Every deck bench's post and every command bench's own ngspice run refuse a log that holds "Transient op finished" (``measure.check_log``, with tests of a log with the line, one without and a missing log). With the solver mended (Z1) the faulted regulator gives its figures at slow_cold, and ea_pole there falls to 2.89 at 1.32 V (4.20 clean), so the fault is caught. No second slip in the core was found that a designer could make and that moves a row: the tightest core node after vea, the buffer's node A, needs about +85 fF before buffer_peaking misses, and +20 fF on the amplifier's db node moves ea_pole from 4.20 to 4.15.
     - the faults check (vea_long_way against ea_pole); the guard's tests in ``tests/test_measure.py``.
   * - Z3
     - Three TopVia1 cuts a side carried all of MP's current, 1.67 mA a cut at 5 mA against the kit's 1.4 mA and 9.5 mA into a 28.4 mA short.
     - high
     - Each pass spine carries a TopMetal1 plate with 168 TopVia1 cuts, and every layer from pin to fingers is sized for 28.4 mA. The tightest are the Metal3 to Metal5 spines at 1.89 of 2 mA/um and the Metal1 strips at 0.90 of 1 mA/um into a 28.4 mA short.
     - ``layout/ldo.py`` prints each layer of the VIN and VOUT paths with its current at 5 mA and 28.4 mA beside the kit's limit; ``tests/test_feed.py`` fails on any value over its limit.
   * - Z4
     - The top level added about 0.73 Ohm a side, and no netlist held it; pass_vsd_wiring measured between the spines.
     - medium
     - The macro is extracted with resistance, and ``layout/wire_loads.py`` writes the resistance from each pin to MP's fingers into ``cells/ldo.spice`` (0.193 Ohm on VIN, 0.225 Ohm on VOUT, array included), with the couplings from VIN written as couplings. pass_vsd_wiring measures pin to pin.
     - pass_vsd_wiring (2.39 mV at slow_cold, ``signoff run signoff/ldo_pass.toml``) and its fault pass_few_cuts; the dropout row on the regulator.
   * - Z5
     - The LEF gave VIN and VOUT no use and no pin a direction, listed every shape of each net as its pin down to GatPoly, and left TopMetal2 and gaps open over the quiet nets.
     - medium
     - Pins are drawn as pin shapes round their labels and Magic writes only those (``lef write -hide``), with use and direction from Magic's port settings; every metal up to TopMetal2 is obstructed elsewhere. The load quad, mirror_n, the tail mirror and the floor are now drawn common-centroid, as their comments said.
     - signoff's lef check; ``tests/test_lef.py`` (each pin's use, direction and layers, and an open TopMetal2); ``tests/test_layout.py`` holds every group that the core script calls common-centroid within a tenth of a finger.
   * - Z6
     - The inner-loop bench held vea with an ideal source and servo, and fbb_diode (32 uA) came from a probe device with the kit's default junction areas.
     - medium
     - The inner-loop bench runs the whole regulator with the amplifier and the shaper from their schematics on the bias and the 100 kOhm reference, closes the main loop at DC through 1 GH and opens only the inner loop. fbb_diode is the current in the pass device's well line averaged over the settled short.
     - inner_pm at every corner; fbb_diode at the hot corners, with the measurement's tests in ``tests/test_measure.py``.
   * - Z7
     - Flat RC macro oscillated at 2.5 to 5 mA through the reference filter's core ground.
     - high
     - Filter on its own return to VSS; core ground widened.
     - Kick bench (macro_kick); loop and psr benches on extracted supplies; fault filter_on_core_ground.
   * - Z8
     - Short at ss, -20 C, bcs, 1.32 V input: not in the crossings record, above the 28.4 mA listed as worst and sizing the pass feed.
     - medium
     - 28.4 mA named as the 1.0 V case.
     - None run; pending row crossing_limit_short.

Review of the model
-------------------

The findings M1 to M4 came from the review of the drawn core, the model and the datasheet, and P5 from the review of the plan beyond the specification. They were repaired by the model over the whole range. Figures are from the whole CI run behind the README's results table unless the row names another run.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - #
     - Failing case
     - Severity
     - Fix, or why none
     - Bench or run that shows it
   * - M1
     - Each model card held only at its own load: the zero-load card at 10 uA drove VOUT to -43 V, the 10 uA card at 1 mA to -68 V, and a short gave 2.5 uA to 21.6 mA by card, while the datasheet said the model covered the current limit.
     - high
     - One module for the whole range: the pass device large-signal, static curves through every fitted point, the responses blended by the pass current and the input, the current limit fitted at a short.
     - model_loadstep, model_startup, model_short, model_psr_points (3 mA between fitted loads), model_pm at six loads, every corner.
   * - M2
     - The 1.0 V and 1.2 V cards reused the 1.1 V dynamics, so the model read 44.2 dB at 10 kHz, 1.0 V and 5 mA where the transistors read 37.2 dB.
     - high
     - The block benches run at 1 mA and 5 mA at 1.0 and 1.32 V too, and the model moves between those fits with the input. The shares follow the input through a filter that is slow for small signals, so the input's own ripple does not move them (see the failure notes).
     - model_psr_points (1 mA and 5 mA at 1.0 and 1.32 V), every corner.
   * - M3
     - Two model rows restated the transistors (vout0 and dropout), and the planted model fault patched a cell, so no fault tested the model; dropping the well path moved PSR by 1.2 dB, inside the 3 dB row.
     - high
     - The dropout and load-regulation figures of the model are gone; the zero-load output is kept, and the datasheet says it restates the block point. A fault planted in model/ldo.va leaves out the quiescent current. The well path was tried as the fault first: it moved no row by more than 0.2 dB, so it is not a fault any row can catch, and the datasheet says so.
     - model_no_ground_current against model_iq in the faults check.
   * - M4
     - A user could not simulate the model: no parameter file was shipped, the model drew no current from VIN, its internal nodes were referred to ground, temperature was not used and the VREF pin had no filter or sink.
     - high
     - Committed cards per corner (``model/ldo_CORNER.mod``), the quiescent current from VIN to VSS, every node referred to VSS, ``$temperature`` between fits at -20, 27 and 85 C, the VREF pin's capacitance and sink as drawn.
     - model_iq at every corner; ``tests/test_model_user.py`` runs the datasheet's deck with each card.
   * - P5
     - Committed per-corner parameters read by CI would stop a cell change from reaching the model, so the circuit fault that moves a model figure would pass.
     - high
     - The model bench extracts every parameter in its own run at each corner and temperature; the committed cards are written by the same script (``make model-cards``) and are only compared.
     - model_card_drift at every corner (the largest parameter difference against the committed card, at most 1%), and the fault mlg_replica_ratio against it in the faults check.
