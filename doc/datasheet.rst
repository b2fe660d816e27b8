nostrum-rail datasheet
======================

nostrum-rail is an always-on low-dropout regulator on IHP SG13G2, built from lv devices only. It makes 0.8 V from a 1.0 to 1.32 V input for loads from zero to 5 mA, over -20 to 85 C, into an off-chip 1 uF capacitor with 10 mOhm ESR. It is meant for the retention and wake-up domain of an edge inference accelerator, where it sits next to switching logic, so its main figure is supply rejection of at least 40 dB from DC to 50 kHz.

The loop has unity feedback, so no divider draws current at light load. Every block is biased from the load. A replica of the pass device, driven from the error amplifier's output, scales the amplifier and buffer currents with the load, so the quiescent current stays below a microampere at the typical corner while the loop is fast at 5 mA. The buffer is an adaptively biased differential flipped-voltage follower. Its second output is the n-well of the pass device, which it forward-biases at heavy load without a further amplifier (Adorni, Stanzione and Boni, "A 10-mA LDO With 16-nA IQ and Operating From 800-mV Supply", Sections II and III).

Block diagram
-------------

::

               ib_ea                vea                 vgate, vwell
    ldo_bias ─────────> ldo_ea ──────────> ldo_buffer ───────────────> ldo_pass (MP) ──┬──> VOUT
       │                ^ ^ ^  inp                ^                                    │
       │   ldo_shaper ──┘ │ └───────────────────────────────────────────────────────────┤
       │   tail share     └── VREF (inn)          │ ib_buf                             │
       │   and limit                              │                                    │
       ├──────────────────────────────────────────┘                                    │
       │ ib_mlg                                                                        │
       └──────────> ldo_mlg (replica of MP at its zero-load ceiling), sinks I_LOW <────┘

The pass device inverts and the buffer follows, so VOUT drives the amplifier's non-inverting input and VREF its inverting one. The shaper adds a share of the load to the amplifier's tail and also limits the output current. The minimum-load generator sinks a small current from VOUT that tracks the pass device's leakage at its gate ceiling, so the output cannot drift up at zero load. The whole regulator is drawn; its layout and pins are given under Layout.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Range
     - Meaning
   * - VIN
     - supply
     - 1.0 to 1.32 V
     - unregulated input, source of the pass device
   * - VOUT
     - output
     - 0.8 V, 0 to 5 mA
     - regulated output, 1 uF and 10 mOhm off chip, also the feedback sense
   * - VREF
     - input
     - 0.8 V
     - reference, from a source of 100 kOhm
   * - VSS
     - ground
     - 0 V
     - substrate and ground

VOUT is also the sense input. Inside the macro the sense line runs as its own wire from the VOUT pin to the amplifier, so the pin is the point of regulation and the strap from the pass device to the pin sits inside the loop. We model the line as 10 Ohm.

Layout
------

The macro is 186.2 by 284.4 um (0.053 mm2), drawn by ``layout/ldo.py`` from the four leaves, each drawn by its own script: the bias along the bottom, a routing channel above it, the core over the channel with the pass device to its right, and the minimum-load generator standing beside them. ``make layout`` writes the GDS and has Magic write the LEF from it. Neither is committed.

.. list-table::
   :header-rows: 1

   * - Pin
     - LEF use and direction
     - Layer
     - Place (um, from the lower left corner)
   * - VIN
     - POWER, INOUT
     - TopMetal1
     - strap, x 177 to 183, y 60.8 to 188.9
   * - VOUT
     - POWER, OUTPUT
     - TopMetal1
     - x 125.5 to 133.5, y 71.8 to 82.1, where the sense line joins the strap from the pass device
   * - VREF
     - ANALOG, INPUT
     - Metal4
     - line from x 119.8 to the right edge, y 75.55 to 76.05
   * - VSS
     - GROUND, INOUT
     - TopMetal1
     - strap, x 0 to 5, y 0 to 76.8

The LEF lists only these shapes as pins, and every metal layer up to TopMetal2 is an obstruction over the rest of the macro, so a router reaches VOUT only at the pin and never the sense line.

The reference filter's capacitor returns on a line of its own to the VSS strap, so the amplifier's inverting input is held against the ground that VOUT is regulated against. The core's ground, which carries the amplifier's and the buffer's load-tracking currents, reaches the strap on a separate 2 um line, 3.7 Ohm from the pin in the macro's extraction with resistance. Returned to the core's ground, the filter would close a second loop through those currents, faster than the regulation loop.

.. list-table::
   :header-rows: 1

   * - Cell
     - Size (um)
     - Area (um2)
   * - ldo_core
     - 98.2 x 207.9
     - 20,411
   * - ldo_bias
     - 165.5 x 62.4
     - 10,333
   * - ldo_pass
     - 26.4 x 24.1
     - 636
   * - ldo_mlg
     - 152.4 x 25.0
     - 3,814
   * - ldo (macro)
     - 186.2 x 284.4
     - 52,977

.. image:: img/ldo.png
   :alt: ldo macro layout

The pass device is fed by a TopMetal1 plate with 168 TopVia1 cuts on each spine, and every layer from the pins to its fingers is sized for a 28.4 mA short at the kit's current limits, which the short at ss, -20 C, bcs passives and 1.32 V input exceeds. From the VIN pin to the VOUT pin the wiring adds 2.39 mV to its V_SD at 5 mA at slow_cold and 2.32 mV at slow_hot (the pass_vsd_wiring row, extracted with resistance in the pass device's own configuration). The regulator's rows carry this wiring as the resistance from each pin to the fingers, 0.193 Ohm on VIN and 0.225 Ohm on VOUT, taken from the macro's extraction, so their dropout figure includes it.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Quantity
     - Range
   * - Input voltage VIN
     - 1.0 to 1.32 V
   * - Reference VREF
     - 0.8 V, source impedance 100 kOhm
   * - Load current
     - 0 to 5 mA
   * - Temperature
     - -20 to 85 C
   * - Output capacitor
     - 1 uF with 10 mOhm ESR (nominal), see Stability for the range that keeps 45 degrees

Every figure below is from ngspice on the extracted regulator, except those of the section on the behavioural model, which come from the Verilog-A model and say so, and those that name an earlier run. Every leaf comes from its layout (``make layout``, capacitance only), the wire capacitance between the leaves from the macro's extraction, and the n-well junctions of the core and the pass device from the kit's junction values. The corners are those of the specification.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - Input (V)
     - Temperature (C)
     - Resistors and capacitors
   * - tt
     - tt
     - 1.2
     - 27
     - typical
   * - slow_cold
     - ss
     - 1.0
     - -20
     - wcs
   * - slow_hot
     - ss
     - 1.0
     - 85
     - wcs
   * - fast_hot
     - ff
     - 1.32
     - 85
     - bcs

Electrical characteristics
--------------------------

The table below holds the figures of the sign-off rows. Each row runs at the corners named in its conditions, or at all four, and a row judged at a fixed input (1.1 V for PSR) runs at that input at every corner. The mismatch rows are fixed-seed runs of 30 samples.

.. include:: datasheet_figures.rst
   :start-after: .. begin electrical
   :end-before: .. end electrical

Supply rejection
----------------

The loop holds 40 dB from DC to 50 kHz at 1.1 V and above. In every run the heavy load is the worst case, because at 5 mA the pass device runs closest to triode and its own g_ds leaks the input to the output. At 1.0 V and 5 mA the pass device is in triode, and no loop gain we can afford makes that up, so the PSR at the lowest input is below 40 dB at three corners. The table gives the worst PSR at each input and corner, and for each load the frequency where the rejection first falls below 40 dB.

.. include:: datasheet_figures.rst
   :start-after: .. begin psr_input
   :end-before: .. end psr_input

The plot shows the rejection over frequency at the four loads at tt and 1.1 V. At light load the rejection rises above about 10 kHz, where the output capacitor takes over from the loop. At 5 mA it is flat to about 100 kHz and dips to 40 dB between 500 kHz and 1 MHz.

.. image:: img/psr.png
   :alt: PSR against frequency at four loads

The same rejection is shown by a transient with 50 mVpp of ripple at 50 kHz on a 1.1 V input (a 0.1 Ohm source), eight periods long, judged over the last two. The plot shows the input ripple and the output ripple magnified 100 times.

.. image:: img/ripple.png
   :alt: ripple transient at 10 uA and 5 mA

Quiescent current
-----------------

The quiescent current is the input current at zero load, averaged over the second half of a 2 ms transient that starts at the zero-load operating point. It includes the bias, the amplifier, the buffer and the minimum-load generator's sink. The specification holds it at the typical corner and 27 C. It rises steeply with temperature, because the minimum-load generator follows the pass device's leakage at its gate ceiling, and that leakage is about a hundred times higher at ff and 85 C than at tt and 27 C. Note that at 85 C it exceeds 2.5 uA at tt as well as at fast_hot.

.. include:: datasheet_figures.rst
   :start-after: .. begin quiescent
   :end-before: .. end quiescent

Accuracy
--------

The output error is VOUT minus VREF at the regulator's own operating point, with the reference source in place. With nominal devices it stays within a few millivolts from zero load to 5 mA, and at three of the four corners it is largest at zero load. Mismatch adds the mean -/+ 3 sigma spread given in the electrical characteristics.

.. include:: datasheet_figures.rst
   :start-after: .. begin accuracy
   :end-before: .. end accuracy

Stability
---------

The output capacitor sets the dominant pole, and the loop's unity-gain frequency moves with the load by four decades, from about 100 Hz at zero load to about 1.6 MHz at 5 mA (tt). The loop is opened at the amplifier's feedback gate with a 1 GH inductor and driven through a 1 F capacitor, so the DC operating point is the closed loop's. The plot shows the loop gain and phase at the six loads at tt.

.. image:: img/loop.png
   :alt: loop gain and phase at six loads

A smaller capacitor raises the unity-gain frequency at every load toward the amplifier's output pole and the gate pole, and the margin falls. A larger one lowers it and only helps. The ESR adds a zero at 1/(2 pi ESR COUT), above which the loop gain stops falling, so a large ESR pushes the crossover at 5 mA up to where those poles take the phase. For example, 300 mOhm on 1 uF puts the zero at 530 kHz, below the 1.6 MHz crossover at 5 mA, and the margin at tt drops to 51 degrees. Low-ESR ceramic capacitors are therefore the right choice. We ran the loop at each capacitor and at each ESR, at tt and at slow_cold, which has the least margin of the four corners.

.. include:: datasheet_figures.rst
   :start-after: .. begin loop
   :end-before: .. end loop

The loop runs above simulate the core with the metal of its ground and its input extracted with resistance, and the lines from the pins to the core. The whole macro, extracted flat with resistance, is run as well: a steady load of 1, 2.5 or 5 mA is kicked by 2% for 50 ns, and 15 to 20 us later the pass gate must swing by less than 1% of its swing in the first 2 us (the macro_kick row). A loop with 45 degrees of margin rings down long before, while one that oscillates swings as much as at the kick. In the whole CI run of this edition the swing that remained was 0.0058 % at tt, 0.0094 % at slow_cold, 0.028 % at slow_hot and 0.0058 % at fast_hot, each the worst of the three loads, against 1 %. The kick bench, run outside CI at two corner crossings beyond the four corners, gave 0.0023 % at ss, -20 C, wcs passives and 1.32 V, and 0.0134 % at tt, 85 C and 1.2 V.

Transients
----------

Each transient names its step and its edge. The load step goes from 100 uA to 5 mA in 100 ns at 20 us. The start-up ramps the input source from 0 to the corner's input in 10 us, into an 800 Ohm load (1 mA at 0.8 V), and is judged from the start of the ramp until VOUT stays within 1% of the same corner's operating point. The ripple run is described under Supply rejection. The figures at every corner are in the electrical characteristics. The table below gives the tt runs that the plots show.

.. include:: datasheet_figures.rst
   :start-after: .. begin transients
   :end-before: .. end transients

The loop answers the load step within a microsecond, so the 1 uF capacitor droops by only a millivolt or two.

.. image:: img/loadstep.png
   :alt: load step

At start-up the current limit charges the output capacitor at about 20 mA, so VOUT rises as a ramp once the input is up. The dashed line is the input source's ramp as set in the testbench.

.. image:: img/startup.png
   :alt: start-up

n-well forward bias
-------------------

The buffer drives the pass device's n-well from its source node, so the well is forward-biased by V_SB = V_SG(MP) - V_SG(buffer output device), which grows with the load. The fbb testbench reads V_SB at six DC loads and through a start-up into 100 uA followed by a step to 5 mA, and through a short at the output. The largest V_SB is a spike of a few nanoseconds as the short begins. The diode current is the current into the drawn pass device's well line, the largest of the DC loads and of its average over the short once V_SB has settled (it moves less than 1 mV there), so the well's charging current is not counted. The specification asks for the hot corners, where the diode conducts most.

.. include:: datasheet_figures.rst
   :start-after: .. begin fbb
   :end-before: .. end fbb

Current limit
-------------

The shaper's replica of the pass device pulls vea up once its current trips a small NMOS over an rhigh resistor, which bounds the output current into a short and the inrush at start-up. The limit testbench shorts the output through 10 mOhm at 20 us from a 1 mA load and averages the short-circuit current over the last 20 us. The onset testbench ramps the load from 1 mA to 30 mA over 5 ms and reports the load at which VOUT falls 20 mV below its own value at 1 mA. The limit runs at each corner's input and again at 1.0 V.

.. include:: datasheet_figures.rst
   :start-after: .. begin limit
   :end-before: .. end limit

At corner crossings outside the four corners the short-circuit current exceeds 25 mA (see What is not met).

Output noise
------------

The noise testbench runs ``.noise`` at 1 mA (an 800 Ohm load) from 10 Hz to 100 kHz, with the reference through its 100 kOhm source, and keeps ngspice's contribution of every noise generator. Its post-processing checks that the contributions add up to the output noise and that its own integral agrees with ngspice's within 2%, and it reports the density at 10 kHz and the integral over the band. Note that the default sparse solver must be kept for this run, because KLU breaks ``.noise``.

.. include:: datasheet_figures.rst
   :start-after: .. begin noise
   :end-before: .. end noise

The flicker noise of the core's transistors dominates over most of the band and sets most of the integrated noise. The 100 kOhm reference source adds a white floor of about 40 nV/rtHz, which the reference pin's filter capacitor rolls off only above a few hundred kHz, and which is as large as the transistors' share at 100 kHz. The rhigh resistors are the kit's r3_cmc OSDI model, and their thermal and 1/f generators do appear among ngspice's contributions, so they are not silent in ``.noise``. They add one to two nV/rtHz at the output, far below the transistors and the reference source, because none of them sits in the signal path.

.. image:: img/noise.png
   :alt: output noise density by source

Behavioural model
-----------------

The Verilog-A model (``model/ldo.va``, compiled with OpenVAF) is one module for the whole range of load, input and temperature, with the macro's pins in the macro's order (VIN, VSS, VOUT, VREF). Every internal node is referred to VSS. It is built in four parts:

- The pass device is a large-signal equation of its current against V_SG, V_SD and V_SB (a charge-sheet form with velocity saturation, channel-length modulation and the forward-biased well), fitted to DC sweeps of the drawn device in triode and saturation (``model/pass.sp``, ``model/pass_fit.py``), so dropout and the 1.0 V input come out of the equation. The wiring from each pin to the fingers sits in series with it. Where the equation's g_m, g_mb and g_ds differ from those of the drawn device at a fitted point, the difference is added for small signals only.
- The amplifier, the gate and the well follow static curves through the block benches' operating points, with their measured DC gains as slopes, at 1.0, 1.1 and 1.32 V. Above them, each response (sense to amplifier output, input to amplifier output, amplifier output to gate and to well, input to gate and to well) has the poles and zeros fitted at ten points: six loads from zero to 5 mA at 1.1 V, and 1 mA and 5 mA at 1.0 and 1.32 V. The points share the model by the pass current and the input, so the poles move with the load-tracking bias as they do in the circuit.
- The current limit is the current into a short at 1.0 and 1.32 V, moved with V_SD by the pass device's channel-length modulation, as the drawn limit trips on a replica. The minimum-load generator sinks its current with its input and output conductances, and the quiescent current flows from VIN to VSS as a function of load and input.
- At start-up the amplifier's output is held at VIN until the bias wakes, with the lag that the bias block shows on its own 10 us ramp, and then slews at the rate measured at zero load after a 100 mV fall of its sense input, scaled by the quiescent current as the load-tracking bias grows.
- The VREF pin has the reference filter's capacitance and the open-reference sink as drawn. Temperature comes from the simulator through ``$temperature``, on straight lines between parameters fitted at -20, 27 and 85 C.

Its parameters come from block benches at the corner, never from the closed regulator. ``model/blocks.sp`` opens the loop at the amplifier's feedback gate, holds the output with 1 F, and measures the amplifier output, gate and well per volt of sense input and per volt of VIN at the ten points and three temperatures. ``model/devices.sp`` puts the generator on sources at the nominal input and the pass device on sources at every block point, and ramps the bias on its own; ``model/pass.sp`` sweeps the pass device. ``model/extract.py`` fits them and writes a card. The command bench ``model`` does all of this in its own run at each corner, so a change of a cell reaches the model, and then runs the same comparison decks (``model/compare.py``) on the model and on the transistors. The cards that a user takes are committed for each corner as ``model/ldo_CORNER.mod``, written by ``make model-cards`` through the same script, and the model_card_drift row fails when the bench's own extraction and the committed card differ by more than 1% in any parameter.

Agreement with the extracted regulator, from the run of ``make model-cards`` (``signoff sim signoff/ldo.toml model`` at each corner) that wrote the committed cards, 1.1 V input except where named. Each figure is the model less the transistors, or its magnitude over the transistors' figure, from the same deck with the device swapped:

.. list-table::
   :header-rows: 1

   * - Figure (row)
     - Limit
     - tt
     - slow_cold
     - slow_hot
     - fast_hot
   * - PSR at 10 kHz, 1 mA, difference (model_agreement)
     - 3 dB
     - 0.00
     - 0.03
     - 0.03
     - 0.11
   * - PSR at 10 kHz, worst of nine points, difference (model_psr_points)
     - 1 dB
     - 0.48
     - 0.21
     - 0.50
     - 0.91
   * - PSR at 1 MHz, 5 mA, difference (model_psr_1meg)
     - 3 dB
     - 0.31
     - 0.49
     - 0.24
     - 0.10
   * - Phase margin, worst of six loads, difference (model_pm)
     - 5 degrees
     - 1.0
     - 1.5
     - 1.1
     - 1.1
   * - Load-step undershoot, difference over max(30%, 1 mV) (model_loadstep)
     - 1
     - 0.00
     - 0.00
     - 0.01
     - 0.02
   * - Start-up settling time, difference (model_startup)
     - 20%
     - 8.1
     - 16.8
     - 5.5
     - 5.4
   * - Current into a short, difference (model_short)
     - 15%
     - 0.6
     - 3.1
     - 3.1
     - 0.8
   * - Quiescent current at zero load, difference (model_iq)
     - 10%
     - 0.01
     - 0.16
     - 0.00
     - 0.00
   * - Model's zero-load output less VREF, mV (model_zero_load)
     - 20 mV
     - 2.5
     - 1.5
     - 3.1
     - 4.2
   * - Model's own PSR, DC to 50 kHz, worst load, dB (model_psr)
     - 40 dB
     - 45.2
     - 45.6
     - 42.3
     - 45.1

The load step, the start-up and the short are away from any fit point: the model is fitted only to DC points and small-signal responses. The PSR at 3 mA lies between fitted loads. The other PSR points and the phase margins are at fitted loads and inputs, but no closed-loop response enters the fit. The zero-load output and the quiescent current at zero load restate the block benches' operating point at that load, so they check the model's arithmetic rather than predict.

Where the model holds, and where it does not:

- After the bias wakes, the transistors' amplifier output stays near VIN for some microseconds more while the load-tracking bias and the tail's filter settle (at slow_cold the pass device starts to conduct at about 18 us, 9 us after the bias block's own start). The model holds only the bias block's lag and the zero-load slew, so it settles early, most of all at slow_cold (the model_startup row).
- Between the fitted temperatures the parameters move on straight lines, and between fitted loads the responses are blended, not fitted. No row compares the model with the transistors there except the 3 mA PSR point.
- The open VREF pin settles at 0 V in the model (the sink alone), while the transistors' pin rises to 0.34 V at slow_cold on the input pair's gate leakage, which the model leaves out.
- Noise, mismatch and the inner loop's behaviour when it is opened are not in the model. The well path of the buffer is in it, but dropping it from the model moved the 10 kHz PSR by at most 0.2 dB at tt (a run outside CI), so no row can tell whether it is right.

The long records use the model with the committed cards: PSR against frequency from 10 uA to 5 mA and from -20 to 85 C in 5 C steps, and the output impedance against frequency, at each corner (``make sweeps``, the model sweeps record).

.. image:: img/sweeps_psr.png
   :alt: model PSR over temperature at each corner

Using the model
---------------

Compile the model once, with OpenVAF, in the folder where the deck runs, and copy the card of the corner you want beside it:

.. code-block:: sh

   openvaf model/ldo.va -o ldo.osdi
   cp model/example.sp model/ldo_tt.mod .
   ngspice -b example.sp

The deck below, ``model/example.sp``, steps the load from 100 uA to 5 mA with the 1 uF, 10 mOhm capacitor and the reference through its 100 kOhm source, as the datasheet's own load step does. It prints the output before the step, its lowest point after it, and the undershoot in mV; ``tests/test_model_user.py`` runs it with each committed card. The model takes its temperature from ``.temp``, and its card names the corner (``ldo_tt``, ``ldo_slow_cold``, ``ldo_slow_hot``, ``ldo_fast_hot``).

.. literalinclude:: ../model/example.sp
   :language: none

Error budget
------------

The error budget (``design/budget.py``, the error budget document) predicts the output error, the dropout and the rejection from our gm/ID tables, the cell sizes and the kit's mismatch coefficients, by equations that follow the circuit's nodes. The bench ``budget`` evaluates it at each corner and compares it with its own ngspice runs. Four rows hold it: the dropout within 2 mV, the PSR at DC and at 10 kHz within 3 dB, and the sigma of 30 mismatch samples' output error within 0.7 to 1.3 of the budget's sigma. At tt and 1 mA it gives a systematic offset of 0.78 mV and a sigma of 1.80 mV, against 0.70 and 1.60 mV from ngspice on the extracted core over 30 samples (the budget bench at tt with its mismatch samples, as the error budget document gives it, from before the other leaves were drawn), and a PSR of 47.4 dB at 10 kHz against ngspice's 47.6 dB (the same bench at tt, 1.1 V). The CI run of the README's results table gives the four rows' figures at every corner.

What is not met
---------------

The rows below miss their bound. Their worst figure is at the named corner.

.. include:: datasheet_figures.rst
   :start-after: .. begin unmet
   :end-before: .. end unmet

- ea_gain_5ma is the project's own row for the amplifier's gain at 5 mA and 1.1 V. It is recorded as out of reach after three attempts, each of which bought about 2 dB and broke the amplifier pole row. The PSR row, which the gain was meant to secure, holds at every corner without it.
- psr_low_input is a stretch row (PSR at 1.0 V input), missed because the pass device is in triode at 1.0 V and 5 mA.
- The current into a short exceeds the current_limit row's 25 mA at corner crossings that CI does not run: 28.4 mA at ss, -20 C, bcs resistors and 1.0 V input, and more at 1.32 V input, which fails by a wider margin and is not in the crossings record; 25.9 mA at ff, -20 C, bcs resistors and 1.0 V input (the corner crossings record, committed in 7c62a3f before the core's ground was widened: the core extracted, the other blocks from their schematics).

The quiescent current above 2.5 uA at 85 C is not a missed row, because the specification holds it at the typical corner, but a user of the regulator at high temperature should budget for it.

How the figures are made
------------------------

The electrical characteristics come from the values that signoff writes for a whole sign-off run, ``build/signoff/ldo/spec/values.csv`` unless ``VALUES`` names others. Every other table and plot comes from the runs of ``make datasheet``, which calls ``signoff sim`` two runs at a time into ``build/datasheet/``, draws the plots with ``doc/plots.py`` and writes the tables with ``doc/datasheet_figures.py`` into a generated file that this page includes. Each table names the ``signoff sim`` command that made it, and the figures are computed by the same functions in ``benches/measure.py`` that the sign-off uses.

The electrical characteristics of this edition come from the whole CI run on commit d958e96 (``.ci/run`` on a fresh clone with an empty HOME), whose values.csv signoff labels "configured": every leaf from its extracted layout, the core with the metal's resistance on its supplies, with the core's supply lines and the pin-to-finger resistance of the pass feed from the macro's extraction. The other tables and the plots come from ``make datasheet-runs`` on the same circuits, cells and benches, run on this machine while that CI run went on, and were then drawn and tabled by ``doc/plots.py`` and ``doc/datasheet_figures.py``. The two slow_cold loop sweeps were stopped and run again three runs at a time, as their tables' commands say. Every cell of the quiescent table has a figure: the transient from the zero-load operating point stays put at -20 C as well, since the solver's gmin was mended (see the failure notes, section "Zero-load state at the cold corners").
