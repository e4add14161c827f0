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

The figures below come from the sign-off run that `.ci/run` made on a clean clone of revision 250a06b
(`signoff run signoff/modulator.toml`, 2026-12-23), whose last line was SIGNOFF PASS for both
configurations. Every modulator bench simulates opamp_core as extracted from its drawn layout
(capacitance only) and every other block from its schematic (leaf cells netlisted by xschem, with the
kit's junction areas and estimated wire loads). The source column says which. The common-mode loop
bench is the one exception: its loop break needs the net between each CMFB and its load gates, which
the drawn core joins, so it reads the opamp and CMFB schematics. Peak SNDR comes from the real-number
model (`model/modulator_model.sv`) with parameters from block benches at the same corner and sample,
and its noise is an estimate from `.noise` and kT/C, because ngspice has no periodic noise analysis.
The datasheet (`doc/datasheet.rst`) carries the same figures in a table generated from the run.

| Figure | Limit | Source | tt_1p20V_27C | ss_1p08V_0C | ss_1p08V_70C | ff_1p32V_70C |
|---|---|---|---|---|---|---|
| DC conversion error, 0.3 of full scale, sinc2 mean of 256 cycles | at most 1 %FS | extracted core | 0.020 %FS | 0.032 %FS | 0.020 %FS | 0.129 %FS |
| DC conversion error at typical, levels -0.7, -0.3, 0, 0.3, 0.7 | at most 1 %FS | extracted core | 0.115, 0.056, 0.000, 0.020, 0.115 %FS | | | |
| Lowest summing node at a phase end from RDY on, 0.3 of full scale | at least -20 mV (project row) | extracted core | 2.07 mV | 1.77 mV | 1.91 mV | 0.01 mV |
| Largest step of the held v2 at a decision, 0.3 of full scale | none | extracted core | 2.8 mV | 8.6 mV | 3.3 mV | 0.8 mV |
| Phase margin, pair A with integrator 1 | at least 55 deg | extracted core | 74.8 deg | 89.7 deg | 83.9 deg | 69.9 deg |
| Phase margin, pair B with integrator 2 | at least 55 deg | extracted core | 79.4 deg | 87.8 deg | 85.7 deg | 74.6 deg |
| Phase margin over 20 mismatch samples, pair A / pair B (worst) | at least 55 deg | extracted core | 71.1 / 76.1 deg | | | |
| Common-mode phase margin, pair A / pair B | at least 55 deg | schematic | 126 / 140 deg | 131 / 140 deg | 128 / 139 deg | 124 / 139 deg |
| Settling to 0.1 %, pair A | at most 10 us | extracted core | 2.25 us | 4.51 us | 4.09 us | 1.93 us |
| Settling to 0.1 %, pair B | at most 10 us | extracted core | 1.56 us | 3.24 us | 3.05 us | 1.37 us |
| Settling over 20 mismatch samples, pair A / pair B (worst) | at most 10 us | extracted core | 4.22 / 3.77 us | | | |
| Lowest summing node at a phase end after reset, largest packet | at least -20 mV (project row) | extracted core | 22.0 mV | 8.0 mV | 17.1 mV | 35.2 mV |
| Common mode at the end of the on phase, pair A / pair B | design target 50 mV | extracted core | 2.1 / 1.3 mV | 6.4 / 3.7 mV | 3.0 / 0.4 mV | 0.8 / 3.6 mV |
| Release of power-down to RDY, worst alignment | at most 125 us | extracted core | 93.25 us | 93.25 us | 93.25 us | 93.25 us |
| Bias error at RDY, 5 ns before the edge | at most 2 % | extracted core | 0.00004 % | 0.00004 % | 0.00005 % | 0.0009 % |
| Bias drift between 20 and 40 cycles after RDY | at most 0.2 % (project row) | extracted core | 0.000007 % | 0.000005 % | 0.000000 % | 0.000003 % |
| Common-mode error at RDY, pair A / pair B | at most 20 mV | extracted core | 14.0 / 1.5 mV | 4.2 / 0.3 mV | 6.2 / 0.5 mV | 14.2 / 2.5 mV |
| Least headroom of a CMFB control node below VDDA | at least 100 mV (project row) | extracted core | 270 mV | 346 mV | 292 mV | 173 mV |
| Running power, all supplies, reference and IBIAS | at most 3 uW (stretch 1.5 uW) | extracted core | 1.65 uW | | | |
| Power-down current on VDDA | at most 50 nA | extracted core | | | | 45.8 nA |
| Logic leakage on VDDD in power-down (reported) | none | schematic | | | | 151 nA |
| Input offset over 30 samples, mean and 3 sigma (reported) | none | extracted core | -1.96 mV and 25.2 mV, so -27.1 to +23.2 mV (see below) | | | |
| Comparator decision for 1 mV, strobe to done | at most 20 ns (project row) | schematic | | 4.59 ns (worst) | | |
| Peak SNDR in 250 Hz, OSR 64 | at least 66 dB (stretch 72 dB) | model | 68.43 dB | 68.46 dB | 68.12 dB | 68.42 dB |
| Peak SNDR over 10 mismatch samples (worst) | at least 66 dB | model | 68.16 dB | | | |
| In-band circuit noise, input-referred (estimate) | design target 35 uV | model parameters | 50.2 uV | 50.8 uV | 56.3 uV | 54.0 uV |
| Open-loop DC gain, pair A / pair B with its load | design target 66 dB | extracted core | 53.9 / 53.9 dB | 52.9 / 52.9 dB | 52.1 / 52.1 dB | 53.6 / 53.6 dB |
| Model against transistors, sinc2 mean at 0.3 of full scale | at most 0.5 %FS | model and extracted core | 0.024 %FS | 0.000 %FS | 0.012 %FS | 0.110 %FS |
| Sequencer bench: failed checks / unknown outputs | 0 / 0 | RTL and gate netlist in Icarus | 0 / 0 | | | |
| Sequencer flow: routing violations | 0 | OpenROAD, ihp-sg13g2 | 0 | | | |
| Sequencer flow: setup slack slow / fast, hold slack slow / fast | at least 0 ns | OpenROAD, 5 % derate | 9.58 / 9.83 ns, 0.242 / 0.074 ns | | | |

The offset benches, like the loop benches, reach a true DC point: a run whose operating point came
from ngspice's transient fallback fails, and the deck then starts again from the end of a settling
transient. Seed 21 now gives +5.35 mV, where the fallback had left -45 mV.

The drawn core (`signoff run signoff/opamp_core.toml`) passes DRC with zero errors and LVS, takes
20,462 um^2, and gives pair A 56.0 to 79.9 deg of phase margin over the four corners on the extracted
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

The sign-off of the modulator on a clean clone of 449ce21 (2026-12-23) summed to 210.6 CPU-minutes
over its 140 runs (`make cpu`), against the budget of 180 that a 2-core machine needs to finish CI
in time. Each 264-cycle deck takes 17 to 18.5 CPU-minutes, with clock edges pointed every 0.2 ns and
a 1 us maximum step, against the 10-minute line of the plan. That run ended in SIGNOFF FAIL because
two of the ten mismatch samples of the model's block decks reached their operating point only
through ngspice's transient fallback, which now fails a run; that row is in the pending list. The
figures of the table above are from the earlier run named there (see the note on simulation cost).

### Runs outside CI

| Command | Result |
|---|---|
| `make crossings` | every block's shortest bench at four crossing cases (ss at 1.08 V and 0 C with typical passives, ff at 1.08 V and 70 C, and MOS against passives at both skews); 60 of 60 entries met, table in `doc/crossings.rst` |
| `make first-stage-mismatch` | the opamp's first stage over 200 mismatch samples at ss_1p08V_0C; no sample bistable, table in `doc/first_stage_mismatch.rst` |
| `make overload` | the whole converter at ff_1p32V_70C, 1.2 of full scale for 32 cycles and then 0.3; the lowest Miller plate reaches -164 mV, the lowest first-stage output -182 mV and the lowest summing node -198 mV against the -300 mV line, and the bits track again 10 cycles after the step (run on d5abad3, the redrawn core), record in `doc/overload.rst` |
| `make sine-run` | the whole converter on a sine for 2048 cycles at typical against the model; only its 64-cycle proof has run, record in `doc/sine_run.rst` |
| `make demo` on a fresh clone with an empty HOME | ran through on 449ce21 in about 20 minutes: sinc2 mean 0.2998, error 0.0195 %FS, model gap 0.0244 %FS |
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
| `make demo` | installs the Python packages, builds the netlists and converts 0.3 of full scale on transistors at typical, printing the sinc2 mean (`sinc2_mean_fs`); it takes about 25 minutes |
| `make check` | installs the Python packages, builds, runs the pytest cases and then `signoff run` on each configuration in `signoff/` |
| `make test` | the pytest cases alone |
| `make netlists` | xschem netlists of the leaf cells and the synthesized sequencer |
| `make layout` | draws opamp_core in Magic (`build/layout/opamp_core.gds`); `make layout-png` renders its picture |
| `make antenna` | the kit's antenna deck in KLayout on every drawn block, failing on any item; `make check` runs it |
| `python3 -m model.loop` | the ideal loop: coefficients, state swings and the quantization floor |
| `make logic-bench` | the sequencer's self-checking Icarus testbench around the model, on the RTL and the gate netlist |
| `bash flow/run_flow.sh build/flow` | the sequencer through the kit's stock OpenROAD flow, slow and fast corners with a 5 % derate |
| `make cpu` | the CPU-minutes of every simulation of the last sign-off, read from the runs' logs; `make check` prints it |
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
