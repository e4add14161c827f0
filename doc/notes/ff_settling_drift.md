# Outputs creep after settling at ff_1p32V_70C

At typical each pair settles to 0.1 % in about 2 us (pair A) and 1 us (pair B). At ff_1p32V_70C the
outputs first settle as fast, but then keep creeping in the same direction for the rest of the phase:
pair A's difference moved by about 1 mV (0.2 % of the step) and pair B's by tens of millivolts over
14 us. The creep, not the amplifier's dynamics, sets the measured settling time there.

A creep this slow points at leakage at the hot fast corner: the held plates of the other integrator
sit about VDDA/2 above the active summing node, across the off summing switches, and the input pair's
gate leakage flows into the summing nodes. Lengthening the summing switches to 0.3 um made the creep
worse, so that change was taken back, and the cause is still open. The rows that it fails stand in
the pending list with their figures.
