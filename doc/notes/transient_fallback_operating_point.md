# The offset outlier was a transient operating point, not a DC one

Seed 21 of the offset bench gave -45 mV while the other 29 samples lay within 4.5 mV. Its second
operating point failed gmin and source stepping, and ngspice then took its transient fallback: a
10 us transient whose end it keeps as the operating point and reports as "Transient op finished
successfully". That end need not be a DC solution. In seed 21, 87 mV stood across a 1 kH inductor of
the bench's DC path, which at DC is a short. Continued as a transient for 30 ms, the same circuit
settles at +5.35 mV. Seed 20 took the same fallback and happened to land near its DC point.

Two things are changed.

- `benches/compose.py` fails every run whose log holds the fallback's notes ("Transient op started",
  "Transient op finished"), whatever the analysis. A figure therefore never comes from a point that
  ngspice did not solve.
- The offset, loop-gain and common-mode benches are run with `--settle 0.03`. If the operating
  point of such a run needs the fallback, its output is dropped, the same circuit is simulated as
  a transient for 30 ms (300 steps), and the node voltages at its end become `.nodeset` lines of a
  second run, whose operating point must then converge by Newton iteration or gmin stepping. The level shifts of the bench's DC paths are now controlled
  sources (`vdd/2`, and `vdd/2 - vbp2` from the bias), so one operating point serves each pair, and
  the pair is chosen by the parameter `phase`, one run for each pair.

Even from the settled start, Newton failed on seed 21 with the default gmin of 1e-12 S and succeeded
with 1e-15 S (the settled start lies within 7 mV of the solution on every node). The three decks
therefore set `gmin=1e-15`. Lower gmin only takes out an artificial conductance, and the nominal
figures did not move.

## Results

The figures below come from `signoff sim` runs of these benches, with opamp_core extracted from its
layout and the other blocks from their schematics. The common-mode bench reads the opamp and CMFB
schematics, because its loop break needs the net between each CMFB and its load gates, which the
drawn core joins. Its rows have no samples, so seeds 20 and 21 were run by `compose.py` directly,
with the sign-off's mismatch header of those seeds and the cells of its typical run. The kit draws
mismatch in netlist order, so a seed of the schematic bench is not the same die as that seed of the
extracted ones.

| Run | Figure |
|---|---|
| offset, tt_1p20V_27C, 30 mismatch samples | mean -0.26 mV, 3 sigma 6.19 mV, samples from -4.46 to +5.35 mV |
| offset, seeds 20 and 21 | -1.79 mV and +5.35 mV |
| loop_gain, tt_1p20V_27C, seeds 20 and 21, pair A / pair B | 73.3 / 78.6 deg and 75.6 / 80.5 deg |
| loop_gain, tt_1p20V_27C, samples 1 to 21 (worst), pair A / pair B | 71.1 / 76.1 deg |
| cm_loop, tt_1p20V_27C, seeds 20 and 21 (schematic), pair A / pair B | 127.0 / 140.7 deg and 126.3 / 139.8 deg |

Every one of these runs reached its operating point without the fallback, and none needed the
settled start once gmin was lowered. The nominal figures of
loop_gain and cm_loop at the four corners are unchanged to the printed digit.
