Long conversion run
===================

Each CMFB is refreshed in every off phase of its pair, and no reference node holds its charge alone. The long run checks that over thousands of cycles at the fast, leaky corners. The whole modulator converts 0.3 of full scale, and every cycle after ready is logged with both output common modes and the summing-node floor.

Pair A's common mode is taken 5 ns before the falling CLK edge, at the end of its on phase, and pair B's 5 ns before the next rising edge. The floor is the lowest of ``xdut.sump`` and ``xdut.sumn`` over the whole cycle, switching edges included, and is reported only. The settled floor reads the same nodes 20 ns before each phase ends, as the summing_floor rows of the sign-off do. The run is met when neither common mode moves more than 20 mV (the limit of the wake-up rows) from its value in cycle 20 after ready, the point that the wake-up bench takes as final, and the settled floor stays at or above -20 mV from the first cycle after ready. The sinc2 mean of every bit is compared with the applied level against the 1 %FS of the conversion row, and the worst of the 256-cycle windows is given too.

You start the full run with ``make -j2 long-run``, which runs both corners at once and rewrites this page. ``LONG_CYCLES`` sets the number of conversion cycles (2000 unless given), and a short count such as ``LONG_CYCLES=40`` proves the bench and the measurement in minutes.

This run took up to 5.4 s of CPU for each simulated cycle, so a corner of 2000 cycles takes about 3.0 hours of one core.

Results
-------

.. list-table::
   :header-rows: 1

   * - Figure
     - ff_1p32V_70C
     - ff_1p08V_70C
   * - Conversion cycles after ready
     - 2004
     - 2004
   * - Common mode in cycle 20, pair A / pair B
     - 0.6576 / 0.6627 V
     - 0.5430 / 0.5471 V
   * - Drift of pair A's common mode (at most 20 mV)
     - 1.36 mV (cycle 1540)
     - 1.43 mV (cycle 867)
   * - Drift of pair B's common mode (at most 20 mV)
     - 1.09 mV (cycle 1541)
     - 1.15 mV (cycle 24)
   * - Lowest summing node 20 ns before a phase ends (at least -20 mV)
     - 0.01 mV
     - -1.64 mV
   * - Lowest summing node over the whole cycle, kicks included (reported)
     - -54.78 mV (cycle 1861)
     - -43.37 mV (cycle 1887)
   * - Sinc2 mean error (at most 1 %FS)
     - 0.1354 %FS
     - 0.1416 %FS
   * - Worst 256-cycle window error
     - 0.1538 %FS
     - 0.1660 %FS
   * - Met
     - yes
     - yes
   * - CPU time of ngspice
     - 10775 s (5.37 s a cycle)
     - 10503 s (5.23 s a cycle)
   * - Finished
     - 2026-12-23 03:32 UTC
     - 2026-12-23 03:28 UTC
   * - Revision
     - a565c199d72f
     - a565c199d72f
   * - Circuit
     - opamp_core extracted, rest schematic
     - opamp_core extracted, rest schematic
   * - Per-cycle log
     - ``build/long_run/cycles_ff_1p32V_70C.csv``
     - ``build/long_run/cycles_ff_1p08V_70C.csv``

The page was written by ``make long-run LONG_CYCLES=2000``.
