First-stage mismatch of the shared opamp
=======================================

The first stage loads its PMOS input pair with an NMOS diode (M3, M5) and a
cross-coupled NMOS (M4, M6) on each side. The cross-coupled devices raise the
differential gain by about 1/(1 - g), where g is the small-signal gain around the
loop that they form. At g of 1 or more the stage latches, so g must stay below 1
in every mismatch sample.

.. list-table:: Sizes
   :header-rows: 1

   * - Device
     - Role
     - W
     - L
   * - M1, M2
     - PMOS input pair
     - 4u
     - 2u
   * - M3, M5
     - NMOS diode loads
     - 1.2u
     - 4u
   * - M4, M6
     - NMOS cross-coupled loads
     - 1.08u
     - 4u

The cross-coupled device is drawn at 0.90 of the diode width. The
testbench ``benches/opamp/tb_dc_first_stage.sp`` holds the inputs at the
summing-node level (0 V) with pair A on, and sweeps the differential input from
-40 mV to +40 mV and back in 0.25 mV steps. Each DC point starts from the one
before it, so a latching stage balances at two different inputs on the two
sweeps. A sample is counted as bistable when the two balancing inputs differ by
more than 1 mV, when g at the balancing input is 1 or
more, or when its run fails. g is taken from the operating point as
gm4 gm6 / (G3 G5), where G3 and G5 are the conductances at the two first-stage
outputs without the cross-coupled devices. Because g is a product of two
current ratios, its margin is given in sigma of ln g.

.. list-table:: Result
   :header-rows: 1

   * - Quantity
     - Value
   * - Corner
     - ss_1p08V_0C
   * - Mismatch samples (seeds)
     - 200 (1 to 200)
   * - Bistable samples
     - 0
   * - Failed runs
     - 0
   * - g without mismatch
     - 0.695
   * - Geometric mean of g over the samples
     - 0.692
   * - Sigma of ln g
     - 0.0704
   * - Largest g (seed 51)
     - 0.895
   * - Margin of the mean to g = 1
     - 5.2 sigma of ln g
   * - Margin of the largest g to g = 1
     - 1.6 sigma of ln g
   * - Widest hysteresis (seed 15)
     - 0.000 mV
   * - First-stage gain without mismatch
     - 20.5 dB
   * - Lowest first-stage gain (seed 24)
     - 16.9 dB

The table was written on 2026-12-22 by the command below, and each sample's deck
and log are kept in ``build/opamp/first_stage/sample_N``::

   make -f Makefile -f benches/opamp/opamp.mk first-stage-mismatch FIRST_STAGE_JOBS=2

You can set ``FIRST_STAGE_SAMPLES``, ``FIRST_STAGE_CORNER`` and
``FIRST_STAGE_JOBS`` (at most 2) on the make command line. The run takes about
1.5 s of one ngspice process a sample.
