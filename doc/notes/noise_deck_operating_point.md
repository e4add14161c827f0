# The model's gain and noise deck lost its operating point after the footers

## Failure

The model takes each pair's DC gain and summing-node noise from one DC deck (the gain and noise
deck). After the footers went into the core, two clean-clone sign-offs failed on it:

- a384ab1, footer sources held by 10 GOhm: the planted uncrossed-load core found no operating point
  for pair B at ss_1p08V_0C, even when started again from a settled circuit, so the fault's run gave
  no peak SNDR there and the faults check failed.
- aa082b4, footer sources held by 1 GOhm: the intact circuit found no operating point on mismatch
  sample 4 at typical ("trouble with node ibias", NaN there), so peak_sndr_mismatch gave no value.

## Cause

The deck first solved pair A, then changed the phase levels and the bench's DC paths by alter and
solved pair B from there, and in both pairs the bench inductors were raised from 1 kH to 1e12 H by
alter after the first operating point, which makes the AC and noise analyses solve it again. Every
failure seen was in one of those later solutions: the first `op` had converged, and the solution
after the alter did not (ngspice's gmin and source stepping failed, then its transient fallback
stopped). A scratch copy of the sample 4 deck with the inductors at 1e12 H from the start found no
operating point either, while a nodeset on ibias, or 10 GOhm on the footer sources, let it converge.
Which sample or corner fails moved with such small changes, so no single resistor value was safe.
Pair B also never had a settled start of its own, because the settling transient that gives a deck
its nodesets ran at pair A's levels.

## Fix

- The deck takes a parameter pair_b and runs once for each pair, with that pair's phase levels and
  DC paths from the start, so each pair's settling transient runs at its own levels.
- A deck that finds no operating point at all is now treated like one that needed the fallback: it
  runs again from the end of a settling transient, and must then converge on its own.
- The footer sources keep 1 GOhm to VSS (see the note on the footers).

`signoff sim signoff/modulator.toml sndr_model` on f917122 ran all four corners and all ten samples,
peak_sndr 67.83 dB at worst (ss_1p08V_70C) and 68.03 dB on the worst sample. The gains at
tt_1p20V_27C and ss_1p08V_0C (54.283 and 52.355 dB for both pairs) equal those of the combined
deck in the sign-off of aa082b4. Only sample 4 needed the settled start, for pair A. The
clean-clone sign-off of the same revision decides the faults check.
