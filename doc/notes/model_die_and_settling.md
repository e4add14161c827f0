# Model parameters from another die, settling from the wrong start, and a noisy peak

Three faults of the model and its benches, each of which let the model's figures differ from the
circuit that they stand for.

## Block decks on another die

The kit draws each device's mismatch in netlist order. The model's block decks placed bench buffers
ahead of the blocks and left out the sequencer and phase generator, and dc_sweep placed its clock and
power-down buffers ahead of the modulator. A mismatch sample of the model was therefore a different
die in each block deck and in the transistor decks.

Fix: every block deck of the model instantiates the blocks in the order of the modulator netlist,
with the blocks that it does not exercise unpowered on their own nets, and includes its bench cells
(`benches/model/bench_cells.inc`) after them. dc_sweep and the sine deck place the modulator first.
`tests/test_die_order.py` expands the decks for one sample and checks that the comparator and opamp
input pairs get the same draws as in dc_sweep, and that moving the bench buffer above the blocks is
seen. Because the comparator deck now carries the sequencer, bias and phase generator, its offset is
found by bisection over eleven short transients (0.05 mV steps) in place of two input ramps.

## Settling residual taken on the step

The model left the settling residual of a phase on the step from the previous state. The pair that
is off pulls both outputs to VDDA, so every phase starts from a zero differential output, and the
residual takes its share of the whole new level. Settled from zero, a residual of 0.01 on
integrator 1 moves the sinc2 mean at 0.7 of full scale by -0.70 %FS, against +0.007 %FS in the first
form (numpy loop and model, 256 cycles). The clean circuit's residuals are below 1e-7, so the
sign-off figures hardly move, but a slow pair now costs what it costs on the circuit.

Fix: the model settles each phase from zero, and `tests/test_model.py` holds it to the equations.

## Peak of single noisy records

The peak SNDR was the largest of single records, one noise seed at each amplitude, so neighbouring
amplitudes jumped by about 0.5 dB and the peak moved by about 1 dB with the seed.

Fix: sndr_model converts each amplitude with four noise seeds and divides the tone power by the mean
in-band noise power of the four records. It prints the lowest and highest record at the peak and the
lowest and highest single-seed peak beside the peak of the mean.

The averaged peaks of the clean circuit (opamp_core extracted, every other block from its
schematic, `signoff sim signoff/modulator.toml sndr_model --corner CORNER --samples 0`, revision
952c484) and of the planted first-stage load fault (its patch applied to a copy of revision 586324f, whose model and benches are the same,
rebuilt with `make netlists layout`) are given below, with the lowest and highest single-seed peak.

| Corner | Clean circuit | Single seeds | With the load fault | Single seeds |
|---|---|---|---|---|
| tt_1p20V_27C | 68.24 dB | 68.28 to 68.61 dB | 65.88 dB | 65.65 to 66.29 dB |
| ss_1p08V_0C | 68.26 dB | 68.13 to 68.92 dB | 65.69 dB | 65.60 to 66.13 dB |
| ss_1p08V_70C | 67.90 dB | 67.93 to 68.47 dB | 64.94 dB | 64.89 to 65.17 dB |
| ff_1p32V_70C | 68.12 dB | 68.19 to 68.67 dB | 66.89 dB | 66.85 to 67.60 dB |

The fault is still caught against the 66 dB row, at three corners and by 0.12 dB at typical, 0.31 dB
at ss_1p08V_0C and 1.06 dB at ss_1p08V_70C. At ff_1p32V_70C it passes by 0.89 dB. With a single seed
it would have passed at typical for some seeds, so the averaged figure is the one to trust, and the
margin by which the fault is caught at typical is thin.

