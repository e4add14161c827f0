# First cut of the model benches

Two faults of the first cut of the model benches and one of the loop-gain bench showed up while
the planted first-stage load fault was run through them.

## Settling residual refused near the band

The first settling_residual took the time constant from the 1 % and 0.1 % times and refused any
residual above 1e-4, because the bands are read against the value at the end of the phase. With
the load fault at ff_1p32V_70C, pair A's residual was 1.4e-4, so sndr_model stopped and peak_sndr
had no figure at that corner (run build/me/fault_sndr).

Fix: the tail is solved as one exponential measured against the end value, so the two band times
fix both its amplitude and its time constant, and the residual is what it still holds at the end
of the phase (measure/settling.py). The clean circuit gives the same residuals as before, below
1e-7 at every corner, and the fault at ff gives 1.9e-4 for pair A.

## DOUT held through power-down in the model

The first model kept its last bit on DOUT through power-down. The macro's y_d register
(sg13g2_dfrbp_1 in the phase generator) is cleared by run, so DOUT is low while PD is high. The
model now clears y_d when run falls, and the sequencer testbench checks it.

## Loop gain read at a notch

With the load fault, pair B's loop gain dipped to -0.1 dB in the notch near 7.1 kHz that the bench's
inductive DC paths make, and the first 0 dB crossing gave a margin read there. The latched variant of
the same slip gave margins of about 300 degrees. Both loop-gain decks now read the crossover at the
last 0 dB fall and give zero margin outside 0 to 180 degrees. The clean figures are unchanged at every
corner and sample (run build/me/lg_new, `signoff sim signoff/modulator.toml loop_gain -j 2`).
