Model start-up, attempt 1: shares that follow the load slowly
============================================================

The row model_startup asks that the model's settling time after the 10 us input ramp, at 1 mA, lie within 20% of the transistors' (the same start-up deck on both, the model bench at each corner, 1.1 V input).

The first cut of the model let each fitted point's share follow the pass current through a plain 1 kHz filter, and held the current limit at its value into a short. At tt the model settled in 148.9 us against the transistors' 57.4 us (160% late; the model bench's decks at tt run outside CI, on the extracted cells of the CI run of commit 462f15c). Through the whole start-up the filtered load index stayed at its zero-load value, so the 1 mA regulator ran on the zero-load point's lines and dynamics.

Not kept: the shares now follow the load and the input through filters that are slow for small signals and fast for large ones.
