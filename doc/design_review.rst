Design review
=============

The plan was reviewed before any circuit was drawn, and again by a second reading of the plan and the specification. Each finding below names the case that fails, how bad it is, what we changed, and the bench or run that now shows the case. A finding counts as closed only where that run exists and passes. Findings F1 to F6 were met while building the first cut. Figures quoted here are from the schematic, from the whole sign-off run behind the README's results table; nothing here comes from a model or an extracted layout.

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
