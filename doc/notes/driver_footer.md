# Footers under the output drivers

The two drivers of each output pair share a source node (sa for MDA1 and MDA2, sb for MDB1 and
MDB2), and one NMOS footer connects that node to VSS: MFA gated by ena and MFB gated by enb. Each
footer is 2/0.13 um, drawn as two 1 um halves placed symmetrically in the middle of the driver row.
While its pair is on, a footer is a switch of about 320 ohm at ff_1p32V_70C and 410 ohm at
ss_1p08V_0C. The signal currents of the two drivers are equal and opposite, so the shared node is a
virtual ground for the differential loop and only the common mode sees the footer. While its pair
is off, and in power-down where both are off, the source node rises until the drivers' leakage
equals the footer's. The off drivers then see a negative gate-source voltage and a reverse body
bias, which cuts their leakage.

## Failure

The power-down current on VDDA at ff_1p32V_70C was 48.26 nA (clean-clone sign-off of 5481857,
extracted core) against the 40 nA of the pd_current_margin row.

## Cause

About 41.6 nA of it was subthreshold leakage of the four off drivers, each with its source at VSS,
its gate held at VSS and 1.32 V from drain to source (see the note on the power-down current).

## Fix

Each pair's drivers were given the shared source node and the footer described above. The footer
length is the kit's minimum because a short footer leaks far less than a long one of the same
on-resistance. A DC deck at ff_1p32V_70C with one pair's two drivers at
VGS = 0 and 1.32 V on their drains gives:

| Footer W/L (um) | Pair leakage (nA) | Source node (mV) | Footer on-resistance (ohm) |
|---|---|---|---|
| none | 17.88 | 0 | |
| 1/0.13 | 0.34 | 127 | 675 |
| 2/0.13 | 0.66 | 104 | 324 |
| 4/0.13 | 1.42 | 80 | 157 |
| 4/4 | 5.94 | 34 | 3195 |
| 8/4 | 10.41 | 17 | 1573 |

The width sets the drop. A scratch copy of the settling testbench (largest charge packet, extracted
core) with a zero-volt source in each footer shows at most 2.4 uA of footer current at ff_1p32V_70C
and 1.9 uA at ss_1p08V_0C once the first 200 ns of an on phase are over, and the source node stays
below 0.9 mV at both corners. Within the first nanosecond after the enable rises, the footer empties
the source node from its off-phase level of about 110 mV, which shows as a peak of 13 uA and 4.5 mV
at ff_1p32V_70C.

In DC the off pair's source node is held by leakage alone. At ss_1p08V_0C that left the modulator's
loop testbench without an operating point for phase 2 (pair A off) even from a settled start. The
loop, offset and model noise testbenches therefore give each source node a resistor to VSS by its
net name, as they already do for the control nodes and the Miller plates. Pair B's phase margin at
that corner is 83.01 deg with 1 or 10 GOhm alike. The first choice, 10 GOhm, still left the planted
uncrossed-load core without an operating point for pair B in the model's noise deck at
ss_1p08V_0C, even from a settled start, so the fault's run gave no peak SNDR there and the
sign-off of a clean clone of a384ab1 failed its faults check. With 1 GOhm that run converges and
gives 65.53 dB (below the 66 dB row, so the fault is caught there too), while the intact circuit
keeps 68.21 dB and the loop benches the margins below. 1 GOhm draws at most 150 pA through the
off pair's footer node, against about 0.7 nA of leakage through one off pair at ff_1p32V_70C, and
nothing while the pair is on, when the footer holds the node within a millivolt.

## Results

The modulator figures come from `signoff sim signoff/modulator.toml BENCH --corner NAME` at revision
ae978ee (design as in 5845e93, whose footer sizes and layout it keeps), with the extracted core. The
common-mode loop testbench includes the opamp and CMFB schematics, so its figures are schematic
figures. The figures before the footers are those of the clean-clone sign-off of 5481857.

| Row | Corner | Testbench | Before | With footers | Limit |
|---|---|---|---|---|---|
| pd_current_margin (nA) | ff_1p32V_70C | power_down | 48.26 | 13.71 | at most 40 |
| pd_entries | ff_1p32V_70C | power_down | 1 | 1 | at least 1 |
| wakeup_time (us) | ff_1p32V_70C | wakeup | 93.25 | 93.25 | at most 125 |
| wakeup_time (us) | ss_1p08V_0C | wakeup | 93.25 | 93.25 | at most 125 |
| wakeup_bias (%) | ff_1p32V_70C | wakeup | 0.000283 | 0.000274 | at most 2 |
| wakeup_bias (%) | ss_1p08V_0C | wakeup | 0.000045 | 0.000028 | at most 2 |
| wakeup_cm_a (mV) | ff_1p32V_70C | wakeup | 8.635 | 8.787 | at most 20 |
| wakeup_cm_a (mV) | ss_1p08V_0C | wakeup | 2.09 | 2.328 | at most 20 |
| wakeup_cm_b (mV) | ff_1p32V_70C | wakeup | 0.194 | 0.249 | at most 20 |
| wakeup_cm_b (mV) | ss_1p08V_0C | wakeup | 0.044 | 0.045 | at most 20 |
| bias_reference_final (%) | ff_1p32V_70C | wakeup | 0.000019 | 0.000012 | at most 0.2 |
| bias_reference_final (%) | ss_1p08V_0C | wakeup | 0.000009 | 0.000003 | at most 0.2 |
| cmfb_headroom (mV) | ff_1p32V_70C | wakeup | 154.5 | 153.93 | at least 100 |
| cmfb_headroom (mV) | ss_1p08V_0C | wakeup | 360 | 359.28 | at least 100 |
| phase_margin_a (deg) | ff_1p32V_70C | loop_gain | 63.37 | 62.98 | at least 55 |
| phase_margin_b (deg) | ff_1p32V_70C | loop_gain | 66.81 | 66.99 | at least 55 |
| phase_margin_a (deg) | ss_1p08V_0C | loop_gain | 86.33 | 86.03 | at least 55 |
| phase_margin_b (deg) | ss_1p08V_0C | loop_gain | 83.08 | 83.01 | at least 55 |
| phase_margin_a_mismatch (deg), worst of 20 | tt_1p20V_27C | loop_gain | 68.98 | 67.26 | at least 55 |
| phase_margin_b_mismatch (deg), worst of 20 | tt_1p20V_27C | loop_gain | 71.23 | 71.22 | at least 55 |
| cm_phase_margin_a (deg) | ff_1p32V_70C | cm_loop | 124.5 | 124.33 | at least 55 |
| cm_phase_margin_b (deg) | ff_1p32V_70C | cm_loop | 139.4 | 139.28 | at least 55 |
| cm_phase_margin_a (deg) | ss_1p08V_0C | cm_loop | 131.3 | 131.16 | at least 55 |
| cm_phase_margin_b (deg) | ss_1p08V_0C | cm_loop | 139.9 | 139.85 | at least 55 |
| settling_a (us) | tt_1p20V_27C | settling | 2.372 | 2.374 | at most 10 |
| settling_b (us) | tt_1p20V_27C | settling | 1.636 | 1.625 | at most 10 |
| settling_a (us) | ff_1p32V_70C | settling | 2.553 | 2.568 | at most 10 |
| settling_b (us) | ff_1p32V_70C | settling | 1.44 | 1.68 | at most 10 |
| settling_a_mismatch (us), worst of 20 | tt_1p20V_27C | settling | 4.369 | 4.323 | at most 10 |
| settling_b_mismatch (us), worst of 20 | tt_1p20V_27C | settling | 3.43 | 4.153 | at most 10 |
| summing_floor (mV) | tt_1p20V_27C | settling | 26.07 | 25.11 | at least -20 |
| summing_floor (mV) | ff_1p32V_70C | settling | 45.89 | 44.98 | at least -20 |
| conversion (%FS), vin_fs = 0.3 | tt_1p20V_27C | dc_sweep | 0.0195 | 0.0195 | at most 1 |
| model_agreement (%FS), vin_fs = 0.3 | tt_1p20V_27C | dc_sweep | 0.0244 | 0.0244 | at most 0.5 |
| summing_floor_conversion (mV), vin_fs = 0.3 | tt_1p20V_27C | dc_sweep | 1.79 | 1.79 | at least -20 |
| peak_sndr (dB) | ss_1p08V_0C | sndr_model | 68.28 | 68.21 | at least 66 |

On its own configuration (`signoff run signoff/opamp_core.toml`, revision ae978ee) the drawn core
passes DRC, LVS, the centroid and coupling rows and its planted faults. Its least phase margin is
55.70 deg at ff_1p32V_70C against 55 deg, 0.3 deg below the 56.0 deg it had without footers. The
coupling rows read 0.114 fF (first stage), 0.133 fF (plates of pair A) and 0.103 fF (plates of
pair B) against 0.2 fF.

The revisions 5845e93 and ae978ee named here were tries that did not land; git log does not hold
them, and their changes reached the history in later commits.
