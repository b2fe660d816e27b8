Model start-up, attempt 4: the bias's lag and the amplifier's slew, measured
===========================================================================

Starting point as attempt 2: 21.7% early at slow_cold, the other corners within 13%.

Change tried: two quantities measured at each corner and temperature in the model bench's own runs. The bias block alone is ramped from 0 to 1.1 V in 10 us, and the lag from the ramp's crossing of 0.7 V to half the bias's final current is taken as a time constant (3.9 us at slow_cold, 1.9 us at tt, 1.6 us at slow_hot, none at fast_hot). The regulator's block deck steps the amplifier's sense input down by 100 mV at zero load, and the fall of vea over its first 10 to 60 mV gives the slew rate (0.5 V/us at slow_cold, 1.0 at tt, 1.7 at slow_hot, 5.8 at fast_hot). The model holds the amplifier's output at VIN until its bias state wakes, then lets it slew at that rate, scaled by the quiescent current as the load-tracking bias grows. An operating point takes the output where it settles, so the slew's steep tanh never meets the solver's default start (the cause of attempt 3's failure).

A first form woke the bias at the input where the ramp showed half the bias current (1.0 V at slow_cold). That left the model's bias half awake at 1.0 V, and the model lost regulation there; the wake is now a lag behind a fixed 0.7 V threshold.

Result (the model bench's decks at each corner, with these quantities in the committed cards, run outside CI): 16.8% early at slow_cold, 8.1% at tt, 5.6% at slow_hot and 5.4% at fast_hot. No other model row moved by more than 0.2 dB or 0.5 degrees.

Kept. The row is met at every corner.
