Model start-up, attempt 3: a slew limit on the amplifier output
===============================================================

Starting point as attempt 2: 21.7% early at slow_cold, the other corners within 13%.

The transistors' amplifier output stays near VIN after the ramp while its starved bias settles: at slow_cold vea sits at 0.66 to 0.69 V from 10 to 16 us and the pass device starts to conduct at about 18 us, although the bias block's own output is up at 9.1 us (a 10 us ramp of ldo_bias alone at slow_cold). The model has no large-signal state for that bias, and conducts from about 7 us.

Change tried: the amplifier output as a node that slews at 65 mV/us at zero load, the rate of the transistors' vea at slow_cold, rising with the pass current as the load-tracking tail does (doubling at 1.6 uA), with its small-signal pole at 300 MHz so that no response moved.

Result: the zero-load operating point of the comparison decks was reached only by ngspice's transient fallback at tt and at slow_cold, so no figure could be had. The slew node's small-signal width is 34 uV, and from the simulator's default start its current saturates at once.

Not kept.
