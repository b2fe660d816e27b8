Wire-load margins
=================

The core is drawn and every row of CI now simulates its extraction. Before the drawing we wanted to know that the core could take a realistic layout, and we still want to know how far it is from the edge. So we run the rows again on the schematics, with the core's wire loads set to multiples of our estimates. The run stays outside CI, because it takes 175 simulations and adds no row of its own.

``design/margins.py`` holds its own table of estimates, because the drawn cells carry no cparasitic instances any more. For each case it copies the cells into ``build/margins/CASE/cells/`` and adds a plain capacitor of k times the estimate plus the case's fixed extra on each listed node. It writes ``build/margins/CASE/ldo.toml`` (the project's configuration with its cells moved, the layout key and the planted faults left out, and the same benches and locked limits) and checks it with ``signoff validate``. It then runs ``signoff sim`` one bench, one corner and one input at a time and writes ``build/margins/table.rst`` and ``build/margins/figures.csv``, with signoff's own verdict for each row of each run. Each run's log starts with the command that made it.

Estimates
---------

The estimates are the cparasitic values that the cells carried before they were drawn, with 2 fF for itail_f (its 2 pF filter swamps any wire) and for the limit's node nc, which came later. The extraction of the drawn core is larger on most nodes (vea 24 fF, da 38 fF, itail_f 37 fF), which the case wires_x3 covers for vea and node A but not for da, db and itail_f.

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
     - d29, nl, nc, pl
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

Each figure is the worst over the corners tt, slow_cold, slow_hot and fast_hot, and over the inputs at which the row is judged, with the corner and input where it occurs. Every figure comes from the schematic. The run was made with ``python3 design/margins.py --jobs 3`` (``make margins`` runs it two at a time) on the design as committed with this page, and took 4.1 minutes.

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
     - 0.04254 (fast_hot 1.32 V)
     - 0.7423 (slow_cold 1 V)
     - 0.1123 (slow_cold 1 V)
     - 0.7258 (slow_cold 1 V)
     - 2.222 (slow_cold 1 V)
   * - pm
     - at least 45 deg
     - 84.32 (slow_cold 1 V)
     - 84.39 (slow_cold 1 V)
     - 82.32 (slow_cold 1 V)
     - 82.39 (slow_cold 1 V)
     - 82.56 (slow_cold 1 V)
   * - inner_pm
     - at least 45 deg
     - 66.32 (slow_cold 1 V)
     - 69.31 (slow_cold 1 V)
     - 65.6 (slow_cold 1 V)
     - 67.36 (slow_cold 1 V)
     - 53.63 (slow_cold 1 V)
   * - ring_down
     - at most 25 %
     - 0.1394 (slow_cold 1 V)
     - 0.1365 (slow_cold 1 V)
     - 0.1827 (slow_cold 1 V)
     - 0.1791 (slow_cold 1 V)
     - 0.1713 (slow_cold 1 V)
   * - psr
     - at least 40 dB
     - 42.71 (slow_hot 1.1 V)
     - 42.71 (slow_hot 1.1 V)
     - 42.71 (slow_hot 1.1 V)
     - 42.71 (slow_hot 1.1 V)
     - 42.71 (slow_hot 1.1 V)
   * - function
     - at most 20 mV
     - 4.167 (fast_hot 1.32 V)
     - 4.167 (fast_hot 1.32 V)
     - 4.167 (fast_hot 1.32 V)
     - 4.167 (fast_hot 1.32 V)
     - 4.167 (fast_hot 1.32 V)
   * - function_tt
     - at least -10 and at most 10 mV
     - 0.6973 (tt 1.2 V)
     - 0.6973 (tt 1.2 V)
     - 0.6973 (tt 1.2 V)
     - 0.6973 (tt 1.2 V)
     - 0.6973 (tt 1.2 V)
   * - undershoot
     - at most 60 mV
     - 3.288 (slow_hot 1 V)
     - 3.288 (slow_hot 1 V)
     - 3.288 (slow_hot 1 V)
     - 3.288 (slow_hot 1 V)
     - 3.288 (slow_hot 1 V)
   * - startup
     - at most 500 us
     - 70.6 (slow_cold 1 V)
     - 70.43 (slow_cold 1 V)
     - 71.34 (slow_cold 1 V)
     - 71.3 (slow_cold 1 V)
     - 71.29 (slow_cold 1 V)
   * - bias_startup
     - at most 100 us
     - 14.68 (slow_hot 1 V)
     - 14.68 (slow_hot 1 V)
     - 15.17 (slow_hot 1 V)
     - 14.87 (slow_hot 1 V)
     - 15.11 (slow_hot 1 V)
   * - iq
     - at most 2.5 uA
     - 0.7499 (tt 1.2 V)
     - 0.7499 (tt 1.2 V)
     - 0.7499 (tt 1.2 V)
     - 0.7499 (tt 1.2 V)
     - 0.7499 (tt 1.2 V)
   * - dropout
     - at most 16 mV
     - 2.895 (slow_hot 1 V)
     - 2.895 (slow_hot 1 V)
     - 2.895 (slow_hot 1 V)
     - 2.895 (slow_hot 1 V)
     - 2.895 (slow_hot 1 V)
   * - ea_pole
     - at least 3 x
     - 4.811 (slow_cold 1.32 V)
     - 4.806 (slow_cold 1.32 V)
     - 3.95 (slow_cold 1.32 V)
     - 3.946 (slow_cold 1.32 V)
     - 3.932 (slow_cold 1.32 V)
   * - pm_slow_high_input
     - at least 45 deg
     - 78.38 (slow_cold 1.32 V)
     - 78.54 (slow_cold 1.32 V)
     - 74.74 (slow_cold 1.32 V)
     - 74.9 (slow_cold 1.32 V)
     - 75.24 (slow_cold 1.32 V)

The buffer's own rows at each corner, with the estimates and in the case both (the worst buffer_peaking over the inputs):

.. list-table::
   :header-rows: 1

   * - Corner
     - buffer_peaking (dB)
     - inner_pm (deg)
     - ring_down (%)
   * - tt
     - 0.004, 0.36
     - 73.2, 75.6
     - 0.001, 0.002
   * - slow_cold
     - 0.003, 0.73
     - 66.3, 67.4
     - 0.14, 0.18
   * - slow_hot
     - 0.048, 0.22
     - 71.4, 76.6
     - 0.0006, 0.0004
   * - fast_hot
     - 0.043, 0.14
     - 85.3, 87.3
     - 0.002, 0.001

Every row is met in every case at every corner. Node A takes +30 fF and the core three times its estimates together. The fifth case finds the edge of node A: with every node at three times its estimate and +100 fF at node A, buffer_peaking reads 2.22 dB against 2.3 and inner_pm 53.6 degrees at slow_cold. Elsewhere the least margin is the amplifier pole, which falls from 4.8 to 3.95 times the loop's unity-gain frequency at slow_cold and 1.32 V with three times the wire loads. PSR, regulation, dropout, the quiescent current and start-up do not depend on the wire loads.

The buffer as it stood before its rework, put into the case both, read buffer_peaking 4.86 dB and inner_pm 36.8 degrees at slow_cold (a run of the same script on that buffer). The inner loop's dominant pole then sat at node X on a bare 3.7 pF capacitor, and node A's parasitic pole came down into its crossing. X now carries 7.3 pF through a 20 kOhm resistor (``cells/ldo_buffer.spice``). The capacitor keeps X dominant at light load, where the inner loop crosses below 1 MHz, and above about 1 MHz the node sees only the resistor, which gives the inner loop its lead and keeps the capacitor out of the main loop at 5 mA.

The offset row (30 samples), the limit, onset, fbb, ripple and refopen benches are not part of this run.
