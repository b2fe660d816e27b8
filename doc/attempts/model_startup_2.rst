Model start-up, attempt 2: tracking shares and a limit that moves with V_SD
==========================================================================

Starting point as in attempt 1.

Change tried: the shares follow the load index through a filter of 10 Hz for small signals whose rate grows with the square of the difference, and the current limit, fitted into a short, is scaled by the pass device's channel-length modulation between a short and the V_SD of the moment, because the drawn limit trips on a replica whose V_SD does not move with VOUT.

Result (the model bench's decks at each corner, run outside CI on the same cells): the model settled in 50.6 us against 57.4 us at tt (11.8% early), 54.2 against 68.5 us at slow_cold (20.8%), 57.5 against 63.2 us at slow_hot (9.0%) and 47.6 against 52.1 us at fast_hot (8.7%). With the static curves that replaced the blended lines afterwards, slow_cold reads 21.7%.

Kept, with the row missed at slow_cold only until attempt 4.
