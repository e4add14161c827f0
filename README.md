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

Every figure below comes from the schematic (leaf cells netlisted by xschem, with the kit's junction
areas and estimated wire loads), none from a layout, and all from the sign-off run of this revision
(`signoff run signoff/modulator.toml`, 2026-12-22). The model rows are still to come.

| Figure | Limit | tt_1p20V_27C | ss_1p08V_0C | ss_1p08V_70C | ff_1p32V_70C |
|---|---|---|---|---|---|
| DC conversion error, 0.3 of full scale, sinc2 mean of 256 cycles | at most 1 %FS | 0.020 %FS | 0.068 %FS | 0.056 %FS | 0.068 %FS |
| DC conversion error at typical, levels -0.7, -0.3, 0, 0.3, 0.7 | at most 1 %FS | 0.054, 0.007, 0.024, 0.020, 0.078 %FS | | | |
| Largest step of the held v2 at a decision | none | 7.4 mV (at 0.7) | 17.4 mV | 7.7 mV | 0.8 mV |
| Phase margin, pair A with integrator 1 | at least 55 deg | 64.9 deg | 85.7 deg | 79.1 deg | 58.9 deg |
| Phase margin, pair B with integrator 2 | at least 55 deg | 83.9 deg | 96.8 deg | 94.7 deg | 78.3 deg |
| Phase margin over 20 mismatch samples, pair A / pair B | at least 55 deg | 60.0 / 80.2 deg (worst) | | | |
| Common-mode phase margin, pair A / pair B | at least 55 deg | 111 / 126 deg | 118 / 129 deg | 115 / 128 deg | 110 / 124 deg |
| Settling to 0.1 %, pair A | at most 10 us | 2.21 us | 1.89 us | 1.90 us | 9.30 us |
| Settling to 0.1 %, pair B | at most 10 us | 0.96 us | 1.02 us | 1.02 us | does not settle (creep) |
| Settling over 20 mismatch samples, pair A | at most 10 us | 9 of 20 creep and give no value, worst settled 14.0 us | | | |
| Common mode at the end of the on phase, pair A / pair B | design target 50 mV | 5.0 / 6.2 mV | 3.3 / 2.7 mV | 2.3 / 1.6 mV | 14.0 mV / not measured |
| Release of power-down to RDY, worst alignment | at most 125 us | 93.25 us | 93.25 us | 93.25 us | 93.25 us |
| Bias error at RDY | at most 2 % | 3.51 % | 1.66 % | 1.38 % | 1.07 % |
| Common-mode error at RDY, pair A / pair B | at most 20 mV | 34.2 / 1.5 mV | 19.7 / 0.9 mV | 20.8 / 1.0 mV | 44.0 / 2.7 mV |
| Running power, all supplies, reference and IBIAS | at most 3 uW (stretch 1.5 uW) | 1.75 uW | | | |
| Power-down current on VDDA | at most 50 nA | | | | 41.9 nA |
| Logic leakage on VDDD in power-down (reported) | none | | | | 147 nA |
| Input offset, 3 sigma over 30 samples (reported) | none | 7.3 mV | | | |
| Comparator decision for 1 mV, strobe to done | at most 20 ns (project row) | 1.20 ns | 4.59 ns | 2.86 ns | 0.63 ns |

The ideal loop of the numpy model (`python3 -m model.loop`) has a peak SQNR of 70.9 dB at -4.5 dBFS
and keeps both integrator outputs within 0.35 V single-ended at 0.7 of full scale.

One simulated cycle of the whole circuit takes about 4.0 s (tt_1p20V_27C at 0.3 of full scale, gear
with trtol 1 and a 200 ns maximum step, the wall time of that one ngspice process in the run above with
all eight cores busy), so the 256-cycle deck takes about 18 minutes on one core, against the 10-minute
line of the plan. Looser integration settings ran faster at typical but stopped at the slow corners
(see the design note on transient time steps).


## Using the project

You need the machine's tools: ngspice, xschem, Yosys and the IHP SG13G2 kit under `PDK_ROOT`
(default `/opt/pdk`), Python 3 with the packages of `requirements.txt`, and the sign-off command
`signoff`, which judges every figure against the locked limits. Only a last line of `SIGNOFF PASS` from
`signoff run` is signed off. A last line of `SIGNOFF OPEN` means that everything that failed is listed in
`signoff/pending`, which CI prints.

| Command | What it does |
|---|---|
| `make demo` | installs the Python packages, builds the netlists and converts 0.3 of full scale on transistors at typical, printing the sinc2 mean (`sinc2_mean_fs`); it takes about 18 minutes |
| `make check` | installs the Python packages, builds, runs the pytest cases and then `signoff run` on each configuration in `signoff/` |
| `make test` | the pytest cases alone |
| `make netlists` | xschem netlists of the leaf cells and the synthesized sequencer |
| `python3 -m model.loop` | the ideal loop: coefficients, state swings and the quantization floor |

## Layout of the repository

| Folder | Contents |
|---|---|
| `blocks/` | xschem leaf cells (opamp, cmfb, integrator1, integrator2, comparator, bias, phasegen) and the hand-written SPICE above them (opamp_core, modulator) |
| `rtl/` | the wake-up sequencer in SystemVerilog, its Yosys script and the SPICE netlister |
| `benches/` | ngspice decks named by analysis, their measurement scripts and the runner that adds the sign-off's models and cells |
| `measure/`, `tests/` | measurement code (sinc2 mean, settling, wake-up, SNDR) and its pytest cases |
| `model/` | the numpy model of the ideal loop |
| `signoff/` | the locked limits, the configuration and the pending list |
| `doc/` | the review table and the design notes |
