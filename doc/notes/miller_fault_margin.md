# The planted Miller fault and the restored margin

The first planted fault left pair B's Miller switch closed while pair A ran (R1). With 0.375 pF for
pair A and an 11 um nulling device it took pair A's phase margin only from 63 to 59 degrees at
ff_1p32V_70C, so both Miller capacitors were cut to 0.25 pF to make the fault fail the row. That
weakened the design, and the cut left pair A at 58.9 degrees at ff_1p32V_70C with only 10 fF of the
80 fF first-stage wire budget in place.

The cut is undone. Pair A's Miller capacitor is 0.375 pF again, and the margin is set for the full
80 fF on each first-stage output (see the note on the wire budget for the sizes and figures).

## Planted fault

The fault is now a different slip: the Miller switch phases of the two pairs are exchanged
(tests/faults/miller_phases_swapped.patch puts mzb on MZA1 and MZA2 and mza on MZB1 and MZB2). While
pair A runs, its own Miller capacitor is open and pair B's capacitor hangs from the first-stage outputs
to pair B's outputs at VDDA. Pair A then has no pole splitting, and phase_margin_a fails at every
corner.

| Corner | pm_a_deg restored | pm_a_deg with the fault | Fault run |
|---|---|---|---|
| tt_1p20V_27C | 70.9 | 33.4 | h_opamp_fault_lg_tt_1p20V_27C |
| ss_1p08V_0C | 84.8 | 47.3 | h_opamp_fault_lg_ss_1p08V_0C |
| ss_1p08V_70C | 78.8 | 41.9 | h_opamp_fault_lg_ss_1p08V_70C |
| ff_1p32V_70C | 66.6 | 31.2 | h_opamp_fault_lg_ff_1p32V_70C |

The fault runs were made with `signoff sim signoff/modulator.toml loop_gain --corner NAME --samples 0
--out build/signoff/h_opamp_fault_lg_NAME` in a copy of the repository with the patch applied. The
restored figures come from the runs h_opamp_lg_NAME on the work tree.

## The R1 case

The loop_gain bench keeps pair B in its real off state while it measures pair A, so a closed off-pair
Miller switch is in the circuit that phase_margin_a judges. On the restored design it costs pair A
about 5 degrees and 20 % of its crossover, and the row still passes.

The R1 runs (h_opamp_r1_lg_NAME) tied the gates of MZB1 and MZB2 to vdda in a copy of the repository.

| Corner | pm_a_deg with R1 | fc_a_khz with R1 |
|---|---|---|
| tt_1p20V_27C | 64.5 | 825 |
| ss_1p08V_0C | 80.3 | 862 |
| ss_1p08V_70C | 75.1 | 705 |
| ff_1p32V_70C | 61.5 | 845 |

The 16 um nulling device is roughly half a megaohm in series with that capacitor and limits what the off pair's
capacitor can load onto the first-stage output. R1 is therefore not a planted fault, and no row
fails on it. The design must never be made weaker to make a fault visible.
