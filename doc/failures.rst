Design failures
===============

Each note gives what went wrong, its cause and the fix. They are in the order we met them. The figures are from schematic simulations of the bench named, as they stood when the failure was met; block figures come from the block benches under ``benches/blocks/``.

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
   Referred to a 50 nA line, the cap device gave the tail far less current than the cap at ground had, so the amplifier's output pole came down at 5 mA. The cap device grew to 600 um by 1 um; the tail is now about 17 uA at 5 mA, tt.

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
   The limit compares a replica of MP with a share of the tail reference, which follows the PTAT bias and is lowest at slow_cold. The share was set from that corner. The limit then spreads to 67 mA at fast_hot (limit bench), above the plan's 12 mA; that stays open in the pending list.

Quiescent current is 7.4 uA at fast_hot (quiescent bench, not a row there).
   The minimum-load generator follows the pass device's leakage at its gate ceiling, about a hundred times higher at ff and 85 C than at tt, and sinks 5 uA there. This is the corner tracking the plan asks for; the specification holds the quiescent current at tt only (0.62 uA). Open: a smaller copy ratio would trade margin at the ceiling for current at the hot corners.

Benches and tools
-----------------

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

ngspice gate capacitance about 3.7 times too small.
   The ``cgg`` operating-point value leaves out the overlap capacitance; the tables use ``cgg + cgsol + cgdol``, checked against an AC measurement.
