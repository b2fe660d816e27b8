Amplifier gain at 5 mA, attempt 3: longer output devices on both sides
======================================================================

Starting point as in attempt 1.

Change tried: the output PMOS XM5 and XM6 at L = 0.5 um instead of 0.25 um and the output NMOS XM7 and XM8 at L = 2 um, widths and fingers unchanged, so that both halves of the output resistance rise.

Result (loop bench, schematic, 1.1 V): 46.7 dB at tt, 48.5 dB at slow_cold, 45.2 dB at slow_hot and 44.2 dB at fast_hot. The amplifier pole over the unity-gain frequency at slow_cold and 1.32 V falls to 3.06 on the schematic, which the extracted wiring takes below 3.

Not kept.

Why the row is out of reach
---------------------------

The gain at 5 mA spreads by 7 to 8 dB from fast_hot at 1.1 V (lowest) to slow_cold at 1.32 V (highest), through the lv output conductance and the tail current, which the load-tracking bias sets lower at slow_cold. The loop's unity-gain frequency at 5 mA is the amplifier gain times the pass device's transconductance over the 1 uF, so the ratio of the amplifier's bandwidth to the unity-gain frequency falls with the square of the gain at fixed gain-bandwidth. With 48 dB at fast_hot and 1.1 V, the gain at slow_cold and 1.32 V would be near 55 dB, and holding the ratio at 3 there needs about four times the amplifier's gain-bandwidth at slow_cold. Each of the three attempts bought 1.7 to 2.3 dB at fast_hot and lost the ratio. The specification's own row, PSR of 40 dB, is met at every corner without the plan's 48 dB, so we keep the pole and record the gain as missed.
