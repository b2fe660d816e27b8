Wire-load margins
=================

Until the core is drawn, every row is judged on the schematic with estimated wire loads, the kit's cparasitic on each node. An extracted core will not match those estimates, so we run the rows again with the core's loads scaled up. The run stays outside CI, because it takes 175 simulations and adds no row of its own.

``design/margins.py`` holds its own table of estimates and does not read them from the cells, which lose their cparasitic instances once the core is drawn. For each case it copies the cells into ``build/margins/CASE/cells/``, drops any cparasitic on a listed node and adds a plain capacitor of k times the estimate plus the case's fixed extra. It copies the benches with their includes pointed at those cells, writes ``build/margins/CASE/ldo.toml`` (the project's configuration with the same benches and the locked limits, planted faults left out) and checks it with ``signoff validate``. It then runs ``signoff sim`` one bench, one corner and one input at a time, two at once, and writes ``build/margins/table.rst`` and ``build/margins/figures.csv``. Each run's log starts with the command that made it.

Estimates
---------

Every estimate is the cparasitic value in the cells as they stood for this run, except itail_f, which has none in its cell (its 2 pF filter swamps any wire) and is given 2 fF.

.. list-table::
   :header-rows: 1

   * - Cell
     - Nodes
     - Estimate (fF)
   * - ldo_ea
     - da, db, tail
     - 3 each
   * - ldo_ea
     - dn, itail_f
     - 2 each
   * - ldo_ea, ldo_core
     - vea
     - 5 in each cell, 10 in all
   * - ldo_shaper
     - d29, nl, pl
     - 2 each
   * - ldo_buffer
     - na, nrep
     - 2 each
   * - ldo (between core and pass device)
     - gate_pass, well_pass
     - 15 each

The pass device's n-well (250 fF), the sense line, the bias cell, the minimum-load generator and the line resistances keep their values in every case.

Cases
-----

.. list-table::
   :header-rows: 1

   * - Case
     - k
     - Fixed extra
   * - estimate
     - 1
     - none
   * - na_30f
     - 1
     - na +30 fF
   * - wires_x3
     - 3
     - none
   * - both
     - 3
     - na +30 fF
   * - na_100f_x3
     - 3
     - na +100 fF

Results
-------

Each figure is the worst over the corners tt, slow_cold, slow_hot and fast_hot, and over the inputs at which the row is judged, with the corner and input where it occurs. Every figure comes from the schematic. The run was made with ``make margins`` (which runs ``python3 design/margins.py``) and took 4.5 minutes.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - estimate
     - na_30f
     - wires_x3
     - both
     - na_100f_x3
   * - buffer_peaking
     - at most 2.3 dB
     - 0.0425 (fast_hot 1.32 V)
     - 0.6866 (slow_cold 1 V)
     - 0.1095 (slow_cold 1 V)
     - 0.6726 (slow_cold 1 V)
     - 2.214 (slow_cold 1 V)
   * - pm
     - at least 45 deg
     - 71.5 (tt 1.2 V)
     - 71.63 (tt 1.2 V)
     - 68.39 (tt 1.2 V)
     - 68.52 (tt 1.2 V)
     - 68.8 (tt 1.2 V)
   * - inner_pm
     - at least 45 deg
     - 66.32 (slow_cold 1 V)
     - 69.31 (slow_cold 1 V)
     - 65.6 (slow_cold 1 V)
     - 67.36 (slow_cold 1 V)
     - 53.63 (slow_cold 1 V)
   * - ring_down
     - at most 25 %
     - 1.279 (tt 1.2 V)
     - 1.226 (tt 1.2 V)
     - 2.549 (tt 1.2 V)
     - 2.475 (tt 1.2 V)
     - 2.299 (tt 1.2 V)
   * - psr
     - at least 40 dB
     - 44.84 (slow_hot 1.1 V)
     - 44.84 (slow_hot 1.1 V)
     - 44.84 (slow_hot 1.1 V)
     - 44.84 (slow_hot 1.1 V)
     - 44.84 (slow_hot 1.1 V)
   * - function
     - at most 20 mV
     - 4.72 (fast_hot 1.32 V)
     - 4.72 (fast_hot 1.32 V)
     - 4.72 (fast_hot 1.32 V)
     - 4.72 (fast_hot 1.32 V)
     - 4.72 (fast_hot 1.32 V)
   * - function_tt
     - at least -10 and at most 10 mV
     - 0.7474 (tt 1.2 V)
     - 0.7474 (tt 1.2 V)
     - 0.7474 (tt 1.2 V)
     - 0.7474 (tt 1.2 V)
     - 0.7474 (tt 1.2 V)
   * - undershoot
     - at most 60 mV
     - 3.249 (slow_hot 1 V)
     - 3.249 (slow_hot 1 V)
     - 3.249 (slow_hot 1 V)
     - 3.249 (slow_hot 1 V)
     - 3.249 (slow_hot 1 V)
   * - startup
     - at most 500 us
     - 117 (slow_cold 1 V)
     - 117.1 (slow_cold 1 V)
     - 117.2 (slow_cold 1 V)
     - 116.8 (slow_cold 1 V)
     - 116.8 (slow_cold 1 V)
   * - bias_startup
     - at most 100 us
     - 14.78 (slow_hot 1 V)
     - 15.01 (slow_hot 1 V)
     - 15.07 (slow_hot 1 V)
     - 14.71 (slow_hot 1 V)
     - 15.06 (slow_hot 1 V)
   * - iq
     - at most 2.5 uA
     - 0.6253 (tt 1.2 V)
     - 0.6253 (tt 1.2 V)
     - 0.6253 (tt 1.2 V)
     - 0.6253 (tt 1.2 V)
     - 0.6253 (tt 1.2 V)
   * - dropout
     - at most 16 mV
     - 2.841 (slow_hot 1 V)
     - 2.841 (slow_hot 1 V)
     - 2.841 (slow_hot 1 V)
     - 2.841 (slow_hot 1 V)
     - 2.841 (slow_hot 1 V)
   * - ea_pole
     - at least 3 x
     - 3.569 (tt 1.2 V)
     - 3.567 (tt 1.2 V)
     - 3.213 (tt 1.2 V)
     - 3.21 (tt 1.2 V)
     - 3.202 (tt 1.2 V)
   * - pm_slow_high_input
     - at least 45 deg
     - 56.33 (slow_cold 1.32 V)
     - 56.47 (slow_cold 1.32 V)
     - 51.68 (slow_cold 1.32 V)
     - 51.81 (slow_cold 1.32 V)
     - 52.11 (slow_cold 1.32 V)

The buffer's own rows at each corner, with the estimates and in the case both:

.. list-table::
   :header-rows: 1

   * - Corner
     - buffer_peaking (dB)
     - inner_pm (deg)
     - ring_down (%)
   * - tt
     - 0.004, 0.30
     - 73.2, 75.6
     - 1.3, 2.5
   * - slow_cold
     - 0.031, 0.67
     - 66.3, 67.4
     - 0.51, 1.2
   * - slow_hot
     - 0.040, 0.10
     - 71.4, 76.6
     - 0.0004, 0.0007
   * - fast_hot
     - 0.042, 0.042
     - 85.3, 87.3
     - 0.0006, 0.0016

Every row is met in every case at every corner. The buffer's rows barely move in the four cases asked for, so node A now takes +30 fF and the core three times its estimates together. The fifth case finds the edge: with every node at three times its estimate, node A takes about +100 fF, where buffer_peaking reads 2.21 dB and inner_pm 53.6 degrees at slow_cold. In the four cases the least margins are elsewhere. The amplifier's output pole falls from 3.57 to 3.21 times the loop's unity-gain frequency at tt, and pm_slow_high_input from 56.3 to 51.7 degrees, both from the extra load on vea and the amplifier's first-stage nodes. PSR, regulation, dropout, the quiescent current and start-up do not depend on the wire loads.

The buffer as it stood before this rework (commit a2d6957), put into the case both, read buffer_peaking 4.86 dB and inner_pm 36.8 degrees at slow_cold, and 3.88 dB and 44.6 degrees at tt. The inner loop's dominant pole then sat at node X on a bare 3.7 pF capacitor, and node A's parasitic pole came down into its crossing. X now carries 7.3 pF through a 20 kOhm resistor (``cells/ldo_buffer.spice``). The capacitor keeps X dominant at light load, where the inner loop crosses below 1 MHz, and above about 1 MHz the node sees only the resistor, which gives the inner loop its lead and keeps the capacitor out of the main loop at 5 mA.

The offset row (30 samples), the limit, fbb and ripple benches are not part of this run.
