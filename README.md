# sugarsip-modulator

A second-order switched-opamp delta-sigma modulator for an implantable pacemaker, on IHP SG13G2 1.2 V
devices. It digitizes a 250 Hz electrogram band at a 32 kHz clock (OSR 64) with a 1-bit quantizer and a
full scale of ±0.5 V differential, draws under two microwatts while converting, and powers down
between sensing windows.

One fully differential two-stage opamp serves both integrators. Its Miller-compensated first stage is
always on, and two class-A output pairs take turns: pair A drives integrator 1 in phase 1 (CLK high) and
pair B drives integrator 2 in phase 2. A pair that is off rests with both outputs at VDDA, so no switch
sits at an opamp output or near mid-rail. Each pair has a dynamic switched-capacitor CMFB that is
refreshed in every off phase, and each Miller branch runs through its nulling device, which also opens
the branch while its pair is off.

```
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
```

## Ports

| Port | Direction | Level | Function |
|---|---|---|---|
| VDDA | supply | 1.08 to 1.32 V | analog supply |
| VDDD | supply | equal to VDDA | logic supply |
| VSS | ground | 0 V | ground and substrate |
| INP, INN | input | common mode 0.25 V | signal, full scale ±0.5 V differential |
| VREFP, VREFN | input | 0.5 V, 0 V | differential reference |
| IBIAS | input | NMOS diode level | 50 nA reference current into the pin |
| CLK | input | VDDD logic | 32 kHz clock, phase 1 while high |
| PD | input | VDDD logic | power-down, asserted high, asynchronous |
| RDY | output | VDDD logic | data valid, on the third rising CLK edge after PD falls |
| DOUT | output | VDDD logic | bitstream (y_d), 1 for a positive input, changes after each rising CLK edge |

## Results

The figures of this project come from the sign-off run that `.ci/run` made on a clean clone of
revision 6dd4ec7 with an empty HOME (2026-12-25). Its last lines were SIGNOFF PASS for the modulator
and SIGNOFF PASS for the drawn core. The power-down current on VDDA reads 13.71 nA at ff_1p32V_70C
against the project's 40 nA, since each output pair's drivers stand on a footer that is off in
power-down (see the note on the footers). Every modulator bench simulates opamp_core
as extracted from its drawn layout (capacitance only) and every other block from its schematic. The
common-mode loop bench is the one exception: its loop break needs the net between each CMFB and its
load gates, which the drawn core joins, so it reads the opamp and CMFB schematics. Peak SNDR comes
from the real-number model (`model/modulator_model.sv`) with parameters from block benches at the
same corner and sample, and its noise is an estimate from `.noise` and kT/C, because ngspice has no
periodic noise analysis. The table of every row at every corner, with its source, is
`doc/datasheet_results.rst`, generated from that run by `make figures`, and the datasheet
(`doc/datasheet.rst`) shows it with the curves of the same run.

The offset, loop and model noise benches reach a true DC point: a run whose operating point came
from ngspice's transient fallback fails, and a DC deck then starts again from the end of a settling
transient. Over 30 samples at typical the mean offset less and plus 3 sigma span -6.16 to +5.98 mV.

The drawn core (`signoff run signoff/opamp_core.toml`) passes DRC with zero errors and LVS, takes
21,626 um^2, and gives pair A 55.7 to 79.6 deg of phase margin over the four corners on the extracted
netlist with its integrator load (the locked limit is 55 deg). Its loads, input pair, Miller arrays
and CMFB capacitors are drawn in common centroid, and nine project rows hold each group's centroid
offset at 0 um. Every non-supply net couples to the two first-stage outputs, and to the two Miller
plates of each pair, within 0.2 fF on the extracted netlist (0.133 fF at most). Each Miller plate
carries a half-size dummy, and each enable track a p+ antenna diode, so the kit's antenna deck
(`make antenna`) finds no item. Its planted faults are an uncrossed input pair, which fails LVS, and
an input pair drawn AABB, which fails the input pair's centroid row. Its picture is
`doc/opamp_core_layout.png`.

The ideal loop of the numpy model (`python3 -m model.loop`) has a peak SQNR of 70.9 dB at -4.5 dBFS
and keeps both integrator outputs within 0.35 V single-ended at 0.7 of full scale.

The sign-off of that run summed to 152.9 CPU-minutes over its 170 runs (`make cpu`, which fails
above 180), and `.ci/run` took 25.4 minutes on 8 cores with nothing else on the machine. Each
264-cycle dc_sweep command took 12.8 to 14.0 CPU-minutes, against the 10-minute line for one deck
that stays in the pending list (see the note on simulation cost). The dc_sweep decks integrate with
the trapezoidal rule, which takes about 29 % fewer time points than gear on the logic edges. It
gives the same error and model gap as gear at three corners, and at ss_1p08V_0C it takes a decision
on 0.15 mV in 5.8 ns that gear let hang for a cycle. Every other deck keeps gear. The sum follows
the speed of the machine as well as the decks: the same circuit with gear in every deck summed to
168.3 on one day (51f800b, a try that did not land) and to 210.4, over the budget, on a day when this
machine ran 25 to 35 % slower (clean clone of e895cd4). With trap, the same circuit and decks
summed to 136.4 on a clean clone of 679f806 one day before the run above, with the same value in
every row.

### Runs outside CI

| Command | Result |
|---|---|
| `make crossings` | every block's shortest bench at four crossing cases (ss at 1.08 V and 0 C with typical passives, ff at 1.08 V and 70 C, and MOS against passives at both skews); 60 of 60 entries met, table in `doc/crossings.rst` |
| `make first-stage-mismatch` | the opamp's first stage over 200 mismatch samples at ss_1p08V_0C; no sample bistable, table in `doc/first_stage_mismatch.rst` |
| `make overload` | the whole converter at ff_1p32V_70C, 1.2 of full scale for 32 cycles and then 0.3; the lowest Miller plate reaches -164 mV, the lowest first-stage output -180 mV and the lowest summing node -191 mV against the -300 mV line, and the bits track again 10 cycles after the step (run on 0ab1b72, the redrawn core with the footers), record in `doc/overload.rst` |
| `make sine-run` | the whole converter on a sine of -4.5 dBFS for 2048 cycles at typical against the model, with the model's input noise of integrator 1 added to the transistors' input (run on 0765b7d, opamp_core extracted and the rest from the schematics, against the real-number model): transistors 70.36 dB, model 69.90 dB over 10 noise seeds (1.75 dB spread), 0.27 spreads apart against 2, met; the fitted leaks and previous-bit terms move the model by -0.08 dB; record in `doc/sine_run.rst` |
| `make demo` on a fresh clone with an empty HOME | ran through on 679f806 in 8.7 minutes beside a sine run, opamp_core extracted and the rest from the schematics: sinc2 mean 0.2998, error 0.0195 %FS, model gap 0.0244 %FS |
| `make -j2 long-run` | the whole converter for 2000 cycles at ff_1p32V_70C and ff at 1.08 V and 70 C; both met (common modes within 1.43 mV of cycle 20, settled summing nodes at or above -1.64 mV, sinc2 mean within 0.142 %FS), record in `doc/long_run.rst` |

## Using the project

You need the machine's tools: ngspice, xschem, Yosys, Magic, Netgen, KLayout, Icarus Verilog, OpenROAD with the
OpenROAD flow scripts under `FLOW_HOME` (default `/opt/orfs/flow`) and the IHP SG13G2 kit under `PDK_ROOT`
(default `/opt/pdk`), Python 3 with the packages of `requirements.txt`, and the sign-off command
`signoff`, which judges every figure against the locked limits. Only a last line of `SIGNOFF PASS` from
`signoff run` is signed off. A last line of `SIGNOFF OPEN` means that everything that failed is listed in
`signoff/pending`, which CI prints.

| Command | What it does |
|---|---|
| `make demo` | installs the Python packages, builds the netlists and converts 0.3 of full scale on transistors at typical, printing the sinc2 mean (`sinc2_mean_fs`); it takes about 9 to 15 minutes |
| `make check` | installs the Python packages, builds, runs the pytest cases and the antenna deck, and then `signoff run` on each configuration in `signoff/` |
| `make test` | the pytest cases alone |
| `make netlists` | xschem netlists of the leaf cells and the synthesized sequencer |
| `make layout` | draws opamp_core in Magic (`build/layout/opamp_core.gds`); `make layout-png` renders its picture |
| `make antenna` | the kit's antenna deck in KLayout on every drawn block, failing on any item; `make check` runs it |
| `python3 -m model.loop` | the ideal loop: coefficients, state swings and the quantization floor |
| `make logic-bench` | the sequencer's self-checking Icarus testbench around the model, on the RTL and the gate netlist |
| `bash flow/run_flow.sh build/flow` | the sequencer through the kit's stock OpenROAD flow, slow and fast corners with a 5 % derate |
| `make cpu` | the CPU-minutes of every simulation of the last sign-off, read from the runs' logs; fails above 180, and `make check` runs it |
| `make figures` | the datasheet's results table and curves from the last sign-off run (`RUN=` selects another run folder) |

## Layout of the repository

| Folder | Contents |
|---|---|
| `blocks/` | xschem leaf cells (opamp, cmfb, integrator1, integrator2, comparator, bias, phasegen) and the hand-written SPICE above them (opamp_core, modulator) |
| `rtl/` | the wake-up sequencer in SystemVerilog, its testbench, its Yosys script and the SPICE netlister |
| `benches/` | ngspice decks named by analysis, their measurement scripts, the runner that adds the sign-off's models and cells, the model and logic bench commands and the plot scripts |
| `measure/`, `tests/` | measurement code (sinc2 mean, settling, wake-up, SNDR) and its pytest cases |
| `model/` | the real-number SystemVerilog model and its testbench, the parameter equations, and the numpy model of the ideal loop |
| `flow/` | the OpenROAD flow configuration, constraints and script of the sequencer |
| `layout/` | the Magic script that draws opamp_core and the script that renders its picture |
| `signoff/` | the locked limits, the configurations of the modulator and of the drawn core, and the pending list |
| `doc/` | the datasheet with its generated results table and curves, the review table, the records of the runs outside CI, the layout picture and the design notes |
