sugarsip-modulator
==================

The sugarsip-modulator is a second-order delta-sigma modulator with a 1-bit quantizer, built as a
hard macro on IHP SG13G2 1.2 V devices for an implantable pacemaker. It digitizes a 250 Hz
electrogram band at a 32 kHz clock (OSR 64) with a full scale of ±0.5 V differential, and it powers
down between sensing windows. You feed it the clock, the references and a 50 nA bias current, and
you decimate its bitstream (DOUT) in your own logic.

The loop is built around one fully differential two-stage opamp in the switched-opamp technique.
The Miller-compensated first stage is always on, and two class-A output pairs take turns. Pair A
drives integrator 1 while CLK is high (phase 1) and pair B drives integrator 2 while CLK is low
(phase 2). A pair that is off pulls both of its outputs to VDDA, so no switch is placed at an opamp
output or at any node near mid-rail. Each pair has its own dynamic switched-capacitor CMFB, which
is refreshed in every off phase of that pair.

Block diagram
-------------

::

            INP/INN      VREFP/VREFN
               |              |
          +----v--------------v----+     +-----------------+     +----------------+
          | integrator 1           |     | integrator 2    |     | comparator     |
          | C_S1 (input and DAC 1) |     | C_S2 on pair A  |     | latch, done    |--y--+
          | C_I1                   |     | C_DC2, C_DAC2   |     +-------^--------+     |
          +-----+----------^-------+     | C_I2            |             | outb       |
                | sum      | outa        +--+------^-------+             |            |
          +-----v----------+-----------------v------+--------------------+---+        |
          | opamp_core: first stage, pair A + CMFB A, pair B + CMFB B          |        |
          +-----------------------------------^--------------------------------+       |
                                              | phases                                 |
     CLK ---------------------------> phasegen (stdcells, y_d register) <--------------+
     PD ---> sequencer (SystemVerilog) ---> bias (mirrors from IBIAS)      DOUT = y_d, RDY

The drawn shared opamp (opamp_core, with both CMFBs) is shown below. The other blocks are
schematics, and the phase generator and the sequencer are built from sg13g2_stdcell cells.

.. figure:: opamp_core_layout.png
   :width: 300px

   opamp_core as drawn in Magic (``make layout-png``).

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 16 12 20 52

   * - Port
     - Direction
     - Level
     - Function
   * - VDDA
     - supply
     - 1.08 to 1.32 V
     - Analog supply.
   * - VDDD
     - supply
     - equal to VDDA
     - Logic supply of the phase generator, the comparator latch and the sequencer.
   * - VSS
     - ground
     - 0 V
     - Ground and substrate.
   * - INP, INN
     - input
     - common mode 0.25 V
     - Signal input. Full scale is ±0.5 V differential.
   * - VREFP, VREFN
     - input
     - 0.5 V, 0 V
     - Differential reference, which sets the full scale.
   * - IBIAS
     - input
     - NMOS diode level
     - 50 nA reference current into the pin.
   * - CLK
     - input
     - VDDD logic
     - 32 kHz clock. Phase 1 while high.
   * - PD
     - input
     - VDDD logic
     - Power-down, asserted high, asynchronous.
   * - RDY
     - output
     - VDDD logic
     - Data valid. Rises on the third rising CLK edge after PD falls.
   * - DOUT
     - output
     - VDDD logic
     - Bitstream (y_d), 1 for a positive input. Changes after each rising CLK edge.

The benches drive INP and INN through 10 kOhm, VREFP and VREFN through 1 kOhm and CLK through a
sg13g2 buffer, and they load RDY and DOUT with a sg13g2 buffer. The results below hold for sources
and loads like these.

Operation
---------

Conversion
~~~~~~~~~~

Each CLK period holds one conversion cycle. Integrator 1 integrates the input less the DAC 1
charge in phase 1 and samples the input in phase 2. Integrator 2 samples the output of
integrator 1 in phase 1 through C_S2, which sits directly on the outputs of pair A, and integrates
in phase 2. When pair A turns off, its outputs rise to VDDA and C_S2 delivers its charge, so the
rail acts as the reference of that step.

The comparator latches the output of integrator 2 on the rising CLK edge, while pair B is still on.
Its completion signal (done) then ends phase 2. The summing-node switches of integrator 2 open
first, pair B turns off one delay cell later, and the decision is loaded into y_d. Phase 1 starts
once pair B is off, so it begins a decision time after the rising edge and ends at the falling
edge. Phase 2 starts once pair A is off after the falling edge and ends with the next decision.
Note that a slow decision shortens phase 1, which is why the comparator must decide within 20 ns
for inputs down to 1 mV (row ``decision_time``).

DAC 1, DAC 2 and DOUT all take y_d, so every part of the loop uses the same bit. DOUT changes
shortly after each rising CLK edge (the decision time and a few gate delays), and you should
sample it on the falling edge, as the benches do. A 1 stands for a positive input. The conversion
rows of the results compare the sinc2 mean of 256 bits with the applied DC level.

Wake-up
~~~~~~~

Hold PD high while the supplies come up. When PD falls, the bias is enabled at once. A two-stage
synchronizer on CLK then releases the phase generator on the second rising CLK edge, the
integrators are held in reset for one full CLK cycle, and RDY rises on the third rising CLK edge.
RDY therefore comes two to three CLK periods after the release, and the latest case is a release
just after a rising edge. During the reset cycle the integrating capacitors hold their zero-signal
charge and the charge packets are gated off, so the first bit that you use is the one after RDY.
DOUT may toggle before RDY and must be ignored until then.

At RDY the bias and the output common modes of both pairs are final within the limits of the
wake-up rows. The wake-up bench checks them with a release just before a rising edge, the case
that leaves them the least time.

Power-down
~~~~~~~~~~

PD is asynchronous. While it is high, RDY and DOUT are low, the bias is off, both output pairs are
off with their outputs at VDDA and every CMFB capacitor is preset. CLK may keep running. The phase
generator then stays static because its comparator strobe is gated, and the clock reaches only the
sequencer's three registers, which are held in reset, and the strobe gate. The power-down rows are
measured in this state, with CLK running. Once RDY is high, the registers keep their state on every
CLK edge and only PD changes them. They have no clock gate: it would save about 1 nW at typical
and leak more than that at the fast corner (see the note on the simulation cost).

Real-number model
-----------------

``model/modulator_model.sv`` is a SystemVerilog model of the macro with real values, for your own
system simulations and decimation filter work. Its ports are ``clk``, ``pd``, ``vin`` (a real, INP
less INN in volts), ``rdy`` and ``dout``. It contains the sequencer's own RTL, so RDY and the reset
cycle behave as on the macro. In each CLK cycle it computes, in volts,

.. code-block:: text

   v1[k] = p1 v1[k-1] + g1 a1 (x[k-1] + n1[k] - y_d VREF)        falling CLK edge
   v2[k] = p2 v2[k-1] + g2 (a2 (v1[k] + n2[k]) - b2 y_d VREF)     rising CLK edge
   y[k]  = 1 when v2[k] >= OFFSET, loaded into y_d and DOUT

with a1 = 0.5, a2 = 0.5 and b2 = 0.25. A pair with DC gain A on an integrator whose switched
capacitance is r times its integrating capacitor gives the pole p = (1 + 1/A) / (1 + (1 + r)/A) and
the gain g = 1 / (1 + (1 + r)/A), with r = 0.5 for integrator 1 and r = 1 for integrator 2 (C_S2,
C_DAC2 and C_DC2 all reach the summing node). Each phase ends short of its target by the settling
residual, and n1 and n2 are Gaussian samples from a seeded generator. y_d is cleared while the
phase generator is stopped, as on the macro.

The parameters come from block simulations at the corner and mismatch sample of the run
(``benches/model/blocks.py``), on the same netlists as the transistor benches:

.. list-table::
   :header-rows: 1
   :widths: 18 82

   * - Parameter
     - Source
   * - GAIN_A, GAIN_B
     - Open-loop gain of each pair at 1 Hz with its integrator load and the other pair in its off
       state (``benches/model/tb_noise.sp``).
   * - SETTLE_A, SETTLE_B
     - Residual at the end of the first phase of each pair after reset with the largest charge
       packet, from the tail between the 1 % and 0.1 % bands of the settling bench.
   * - NOISE_1, NOISE_2
     - kT/C of the switched capacitors (four terms per cycle for the pair) plus the summing-node
       noise from ``.noise`` with the loop closed in each phase, referred to the integrator input.
   * - OFFSET
     - Comparator offset from a slow input ramp, first coarse and then in 0.1 mV steps
       (``benches/model/tb_tran_comparator_offset.sp``).
   * - VREF
     - The bench reference, 0.5 V.

Note that the noise is an estimate. ngspice has no periodic noise analysis, so the summing-node
spectrum from ``.noise`` is split at 20 kHz: the part above, with its level carried down to DC, is
taken as thermal noise sampled at the end of each phase, and the excess over that level inside the
band is taken as flicker noise, which the model carries as white noise of the same in-band power.
The switch resistances appear in both the ``.noise`` term and the kT/C term, so the estimate errs
high. The sndr_model bench prints each term beside the peak SNDR.

The numpy loop in ``model/loop.py`` stays as the ideal reference. With every parameter ideal, the
SystemVerilog model gives the same bits as the numpy loop (``tests/test_model.py``).

The model is held against the transistors on a sine as well as on DC levels. ``make sine-run``
(outside CI, on 0765b7d) converted a -4.5 dBFS sine for 2048 cycles at tt_1p20V_27C on the whole
circuit (opamp_core extracted, the rest from the schematics), with the model's input noise of
integrator 1 from the block benches of the same run added at the input, since a transient has no
device noise of its own. On one estimator the transistors gave 70.36 dB against the model's
69.90 dB mean over 10 noise seeds (1.75 dB spread, 67.29 to 73.32 dB), 0.27 spreads apart against the
project's line of 2. The record of the transistors holds one draw of the noise. The leaks and
previous-bit terms fitted on the transistor states move the model's SNDR on long records by
-0.08 dB, less than the spread of its seeds (see the page on the sine run).

Sequencer logic
---------------

The sequencer (``rtl/sequencer.sv``) is checked by a self-checking Icarus testbench around the
model (``rtl/tb_sequencer.sv``, run by ``make logic-bench``) on the RTL and on the Yosys gate
netlist. It releases PD just after and just before a rising CLK edge, asserts PD in mid-conversion,
applies PD pulses shorter than a cycle and stops and restarts the clock, and checks that RDY rises
on exactly the third rising CLK edge after the release, that the reset lasts one full cycle and
that en, run and DOUT follow the sequence above. Its reset test counts every unknown output. The
sequencer is also taken through the kit's stock OpenROAD flow (``flow/run_flow.sh``) with the slow
and fast corners and a 5 % derate.

Results
-------

The table is generated from a sign-off run (``signoff run signoff/modulator.toml``) by
``benches/plots/results_table.py``, and its caption names the run folder. You regenerate it, and
every curve below, with ``make figures`` (``RUN=`` selects another run folder). Every value comes
from that run, and a row without a figure says so and points to ``signoff/pending``.

The source column says what was simulated:

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - Source
     - Meaning
   * - extracted core
     - opamp_core extracted from its drawn layout (capacitance only), every other block from its
       schematic. Every modulator bench but the common-mode loop bench runs this way.
   * - schematic
     - Every block from its schematic. The common-mode loop bench reads the opamp and CMFB
       schematics because its loop break needs the net between each CMFB and its load gates,
       which the drawn core joins. The decision bench simulates the comparator alone, and the
       current on VDDD flows only in schematic cells.
   * - model
     - The real-number model with block parameters from block benches at the same corner. Peak
       SNDR comes from the model.

Schematics are simulated with the kit's junction areas and estimated wire loads. Rows with mismatch
samples run at the typical corner, and their cell gives the worst sample. The offset row gives the
mean less and plus 3 sigma over its samples.

.. include:: datasheet_results.rst

Curves
------

Each curve names its source and corners in its title, and the run folder and revision that made
it in its footer.

.. figure:: figures/settling.png

   Differential output of pair A and pair B through the reset cycle and the first conversion
   cycle with the largest charge packet (left), and the error relative to the step in the first
   phase of each pair after the reset (right, dashed at 0.1 %).

.. figure:: figures/wakeup.png

   Wake-up with PD released just before a rising CLK edge. The bias monitor copies one unit of
   the first-stage tail mirror, and its spikes are clock kicks, which is why the bench samples it
   5 ns before an edge. The common modes are read at the end of every on phase from the reset
   cycle on, and RDY is dotted.

.. figure:: figures/sndr_model.png

   SNDR of the real-number model against the amplitude of a 60 Hz tone (65536 cycles at each
   amplitude, parameters from the block benches of each corner, noise estimated from .noise and
   kT/C), and the spectrum of the bitstream at the peak amplitude at typical. The dashed lines mark
   the 66 dB limit and the 250 Hz band edge.

.. figure:: figures/loop_gain.png

   Differential loop gain of each pair with its integrator load, the other pair in its off state.
   The dots mark the crossover. The dip near 5 kHz comes from the bench's inductive DC paths at
   the summing nodes and lies far below the crossover.

What is not met yet
-------------------

Every row of the specification is met in the last sign-off run (clean clone of 6dd4ec7), whose last
lines are SIGNOFF PASS for the modulator and for the drawn core. The items that remain open stand in
``signoff/pending``, and ``make pending`` prints them. In plain words:

- Peak SNDR misses the 72 dB stretch row by about 4 dB, and running power misses the 1.5 uW
  stretch row. Stretch rows gate nothing. The in-band circuit noise that the model draws is about
  50 to 57 uV against the 35 uV of the plan, mostly flicker noise (see the note on the noise
  budget).
- Each 264-cycle whole-circuit deck takes 11 to 14 CPU-minutes against a line of 10. The whole
  sign-off summed to 152.9 CPU-minutes, within its budget of 180, and a whole CI run took 25.4
  minutes on 8 cores (the same circuit and decks summed to 136.4 and took 20.5 minutes one day
  earlier, on 679f806). The sum follows the speed of the machine: before the long decks took the
  trapezoidal rule, the same circuit summed to 168.3 on one day and to 210.4, over the budget, on a
  day when the machine ran 25 to 35 % slower.
