Amplifier gain at 5 mA, attempt 1: longer output NMOS
=====================================================

The row ea_gain_5ma asks for 48 dB of amplifier gain in the loop at 5 mA and 1.1 V input at every corner. The design as it stands reads 44.3 dB at tt, 46.2 dB at slow_cold, 42.7 dB at slow_hot and 41.9 dB at fast_hot (loop bench, schematic, ``signoff sim signoff/ldo.toml loop --corner C --at vdd=1.1 --schematic``).

Change tried: the output NMOS mirror XM7 and XM8 in ``cells/ldo_ea.spice`` at L = 2 um instead of 1 um, same widths and fingers, for twice their output resistance.

Result (loop bench, schematic, 1.1 V): 46.2 dB at tt, 48.2 dB at slow_cold, 44.9 dB at slow_hot and 43.6 dB at fast_hot. The gain rises by 1.7 to 2.2 dB, short of 48 dB at three corners. The amplifier pole over the loop's unity-gain frequency at slow_cold and 1.32 V falls from 5.4 to 3.9, which leaves about 3.1 on the extracted core against the row ea_pole's 3.

Not kept.
