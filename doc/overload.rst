Overload recovery
=================

A pacing pulse can drive a sensing channel far beyond full scale. In this run the whole modulator converts 1.2 of full scale for 32 cycles after ready and then 0.3 of full scale, at ff_1p32V_70C. While it is overloaded the integrators clip, and the floating Miller plates, the first-stage outputs and the summing nodes are pushed below VSS, where their junctions start to conduct at 70 C.

The lowest level of each group of nets is taken over the whole run from ready on, the switching edges included. The plates are ``xamp_zap``, ``xamp_zan``, ``xamp_zbp`` and ``xamp_zbn`` inside the core, the first-stage outputs ``xamp_o1p`` and ``xamp_o1n``, and the summing nodes ``sump`` and ``sumn``. The run is met when none of them goes more than 300 mV below VSS. The output pairs are given for reference.

The bits track the new input from cycle n after the step when the sinc2 mean of every window of 32 bits that starts n or more cycles after the step lies within 0.025 of full scale of the applied level. The ideal loop at 0.3 of full scale stays within half that band. At least 8 such windows must remain in the record, otherwise the run fails.

You start the run with ``make overload``, which rewrites this page. It takes about ten minutes of one core.

Results
-------

.. list-table::
   :header-rows: 1

   * - Figure
     - ff_1p32V_70C
   * - Lowest floating Miller plate
     - -164 mV (``xdut.xop.xamp_zbp``, cycle 28.0 after ready)
   * - Lowest first-stage output
     - -180 mV (``xdut.xop.xamp_o1p``, cycle 31.0 after ready)
   * - Lowest summing node
     - -191 mV (``xdut.sumn``, cycle 19.5 after ready)
   * - Lowest output of either pair (reported)
     - -165 mV (``xdut.outbn``, cycle 34.0 after ready)
   * - Met (every judged level at or above -300 mV)
     - yes
   * - Share of ones while overloaded
     - 0.969
   * - Cycles after the step until the bits track
     - 10
   * - Sinc2 mean from there to the end of the run
     - 0.2894 of full scale
   * - CPU time of ngspice
     - 421 s
   * - Finished
     - 2026-12-23 22:51 UTC
   * - Revision
     - 0ab1b7265fbe
   * - Circuit
     - opamp_core extracted, rest schematic

The page was written by ``make overload``.
