# sugarsip-modulator

A second-order switched-opamp delta-sigma modulator for an implantable pacemaker, on IHP SG13G2 1.2 V
devices. It digitizes a 250 Hz electrogram band at a 32 kHz clock (OSR 64) with a 1-bit quantizer and a
full scale of ±0.5 V differential, draws about a microwatt and a half while converting, and powers down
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

RESULTS_TABLE

## Using the project

You need the machine's tools: ngspice, xschem, Yosys and the IHP SG13G2 kit under `PDK_ROOT`
(default `/opt/pdk`), Python 3 with the packages of `requirements.txt`, and the sign-off command
`signoff`, which judges every figure against the locked limits. Only a last line of `SIGNOFF PASS` from
`signoff run` is signed off. A last line of `SIGNOFF OPEN` means that everything that failed is listed in
`signoff/pending`, which CI prints.

| Command | What it does |
|---|---|
| `make demo` | builds the netlists and converts 0.3 of full scale on transistors at typical, printing the sinc2 mean (`sinc2_mean_fs`) |
| `make check` | builds, runs the pytest cases and then `signoff run` on each configuration in `signoff/` |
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
