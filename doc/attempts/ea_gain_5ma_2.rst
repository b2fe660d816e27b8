Amplifier gain at 5 mA, attempt 2: stronger cross-coupling
==========================================================

Starting point as in attempt 1: 44.3, 46.2, 42.7 and 41.9 dB at tt, slow_cold, slow_hot and fast_hot, 5 mA and 1.1 V input.

Change tried: the load quad at k = 27/28 instead of 13/14 (XM3 and XM4 28 fingers, XM3X and XM4X 27 fingers of 1 um at 0.25 um), with the output mirrors doubled to keep their ratio (XM5 and XM6 28 fingers, XM7 24 um in 8 fingers, XM8 18 um in 6 fingers), so that the first stage's diode loads are cancelled further.

Result (loop bench, schematic, 1.1 V): 46.4 dB at tt, 48.3 dB at slow_cold, 44.4 dB at slow_hot and 44.1 dB at fast_hot. The first stage's node carries twice the gate capacitance, so the amplifier pole over the unity-gain frequency at slow_cold and 1.32 V falls from 5.4 to 2.1, below the row ea_pole's 3 already on the schematic, and the phase margin there from 80 to 65 degrees.

Not kept.
