# Phase margin with the whole first-stage wire budget

With the full 80 fF of wire on each first-stage output and the sizes of the first cut (0.25 pF Miller
capacitors, 0.15/11 um nulling devices, 2/3 um drivers), pair A's phase margin was 51.6 degrees at
ff_1p32V_70C and 56.6 degrees at typical. Pair B had 71.2 and 76.3 degrees. The runs were
h_opamp_wire80_lg_ff_1p32V_70C and h_opamp_wire80_lg_tt_1p20V_27C, made with `signoff sim ...
loop_gain --samples 0` on a copy of the first cut with CW1 and CW2 at 80 fF.

Cause: the first-stage output capacitance counts against the Miller capacitance in the output pole,
and pair A carries the heavier load (integrator 1 and C_S2). The nulling device is weakest as a
resistor at ff_1p32V_70C, where its gate drive is highest, so that corner sets the margin. At the slow
corners the same device is a larger resistor and the margin is above 79 degrees.

Fix: pair A's Miller capacitor goes back to 0.375 pF (six units), and every nulling device is
0.15/16 um, which moves its zero closer to the output pole at ff_1p32V_70C. Longer devices raise the
crossover at ss_1p08V_0C through the zero and lose margin there (75 degrees at 22 um against 86 at
16 um with the same capacitor, in scratch runs of the same bench). Pair B keeps 0.25 pF. The
first-stage loads grew for mismatch (see the first-stage mismatch record), so the drivers follow them at
the same L.

| Device | First cut | Now |
|---|---|---|
| M3, M5 (diode loads) | 0.75/3 um | 1.2/4 um |
| M4, M6 (cross-coupled loads) | 0.675/3 um | 1.08/4 um |
| MDA1, MDA2, MDB1, MDB2 (drivers) | 2/3 um | 2.6/4 um |
| MZA1, MZA2, MZB1, MZB2 (nulling switches) | 0.15/11 um | 0.15/16 um |
| CMA1, CMA2 | 4 units, 0.25 pF | 6 units, 0.375 pF |
| CMB1, CMB2 | 4 units, 0.25 pF | unchanged |
| CW1, CW2 (first-stage wiring) | 10 fF | 80 fF |

The driver width keeps each pair's current at no more than 5/3 of the first stage's, the ratio of
the 500 nA and 300 nA budgets. At typical the pair that is on now draws 694 nA against 430 nA in the
first stage (798 nA before). Both are above budget because each bias unit of the tail gives 72 nA
instead of 50 nA.

| Corner | pm_a_deg | pm_b_deg | fc_a_khz | Run |
|---|---|---|---|---|
| tt_1p20V_27C | 70.9 | 76.3 | 1057 | h_opamp_lg_tt_1p20V_27C |
| ss_1p08V_0C | 84.8 | 84.1 | 1211 | h_opamp_lg_ss_1p08V_0C |
| ss_1p08V_70C | 78.8 | 81.9 | 970 | h_opamp_lg_ss_1p08V_70C |
| ff_1p32V_70C | 66.6 | 72.3 | 1057 | h_opamp_lg_ff_1p32V_70C |

Over 20 mismatch samples at typical, pair A ranges from 68.8 to 72.4 degrees and pair B from 73.2 to
78.3 degrees. Pair A settles to 0.1 % in 2.51 us at typical, and in 2.26 to 3.95 us over the 20
mismatch samples (h_opamp_settling_tt_1p20V_27C). At the other corners it takes 4.28 us
(ss_1p08V_0C), 3.80 us (ss_1p08V_70C) and 2.26 us (ff_1p32V_70C).
