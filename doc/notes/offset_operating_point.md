# One offset sample reached its operating point only by the transient fallback

With the drawn core in the offset bench, 29 of 30 mismatch samples at typical gave an input offset
within 4.5 mV, but seed 21 gave -45 mV. In that run the second operating point (after the level shifts
are set) failed gmin stepping and source stepping, and ngspice found the point by its transient
fallback. Seed 20 took the same fallback in the offset and loop-gain benches and gave ordinary figures
(-1.8 mV, 73.3 degrees). Raising the iteration limits or lowering gmin made the first operating point
of seed 21 fail as well (scratch runs of its deck).

The cause is not found yet. Until it is, the offset row, which has no limit, is reported as the run
gave it, and the first-stage mismatch run, which found no bistable sample in 200, is the record for
the first stage.
