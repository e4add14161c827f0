# The planted first-stage load fault

The first stage of the opamp is loaded on each side by a diode-connected NMOS (M3, M5, 1.2/4 um) in
parallel with one half of a cross-coupled pair (M4, M6, 1.08/4 um). For the common mode both halves
act as diodes and set the level of o1p and o1n. For the differential signal the cross-coupled pair
cancels most of the diode conductance, and the first stage gives 21.1 dB at tt_1p20V_27C.

## The slip

tests/faults/first_stage_load_uncrossed.patch takes the gates of M4 and M6 from their own drains, so
all four load devices are diode-connected. The patch changes blocks/opamp/opamp.sch and
layout/opamp_core.tcl alike, so the drawn core still matches its schematic, and the extracted core
that every modulator bench simulates carries the slip.

The common-mode level is unchanged (o1p and o1n sit at 130.4 mV at tt with and without the fault),
so every bias point in the core stays where it was. The differential load conductance becomes the sum
of the diode's and the cross-coupled half's in place of their difference. The first stage then gives
-0.3 dB, and the open-loop gain of both output pairs falls by about 21 dB.

| Corner | gain_a_db clean | gain_b_db clean | gain_a_db fault | gain_b_db fault |
|---|---|---|---|---|
| tt_1p20V_27C | 53.90 | 53.90 | 32.55 | 32.55 |
| ss_1p08V_0C | 52.90 | 52.90 | 32.04 | 32.04 |

The first stage no longer hides the second stage's flicker noise, so the in-band flicker at the
summing nodes rises from 34.5 uV to 85.0 uV rms (pair A at tt), and the sampled noise at the input of
integrator 1 that the real-number model draws rises from 401 uV to 734 uV rms.

## Rows on transistors

The loop_gain, cm_loop, settling and dc_sweep benches were run on the faulty core at tt_1p20V_27C,
and none of their rows fails. Settling takes about twice as long because the crossover of pair A
falls from 1060 to 439 kHz, and it still meets the 10 us limit. The conversion error comes closest
to its limit. The leak of the two integrators scales the converted level by 1.3 % of reading, which
is 0.91 %FS at 0.7 of full scale.

| Row | Clean | Fault |
|---|---|---|
| phase_margin_a (deg) | 74.8 | 91.5 |
| phase_margin_b (deg) | 79.4 | 58.4 |
| settling_a (us) | 2.25 | 4.77 |
| settling_b (us) | 1.56 | 3.91 |
| cm_phase_margin_a (deg) | 125.8 | 125.8 |
| cm_phase_margin_b (deg) | 140.3 | 140.3 |
| conversion_tt at +-0.7 of full scale (%FS) | 0.115 | 0.908 |

Note that the faulty phase_margin_b is read at 7.1 kHz. The loop gain of pair B has a peak near
5 kHz and a notch near 7.1 kHz in both runs. The notch bottoms out at 17.5 dB on the clean core and at
-0.1 dB with the fault, so the bench takes it as the crossover.

## Effect on the model

The model takes GAIN_A, GAIN_B and the noise terms from tb_noise.sp, so the fault reaches it twice:
through the leak of both integrators and through the doubled flicker term. The sndr_model bench on a
copy with the patch applied (`signoff sim signoff/modulator.toml sndr_model --samples 0`, runs
build/me/fault_sndr and build/me/fault_sndr_ff) against the clean circuit (build/me/sndr_all):

| Corner | Peak SNDR, clean | Peak SNDR, fault | In-band noise, fault |
|---|---|---|---|
| tt_1p20V_27C | 68.43 dB | 65.63 dB | 91.7 uV |
| ss_1p08V_0C | 68.46 dB | 65.53 dB | 96.2 uV |
| ss_1p08V_70C | 68.12 dB | 65.17 dB | 106.4 uV |
| ff_1p32V_70C | 68.42 dB | 66.95 dB | 71.9 uV |

The fault fails peak_sndr at three of the four corners, by 0.4 to 0.8 dB. The margin is thin
because quantization noise dominates at the peak amplitude, so doubling the circuit noise costs
only about 3 dB. The seeds and amplitudes of the bench are fixed, so the result repeats.

## Runs

The fault runs were made in a copy of the repository with the patch applied, and the clean runs in
an unpatched copy, each after `make netlists layout`. The clean cm_loop and dc_sweep figures come from
the work tree's last sign-off run.

| What | Run folder |
|---|---|
| LVS of opamp_core, patched | build/signoff/h_fault_diodes_lvs |
| loop_gain, clean | build/signoff/h_fault_clean_lg_tt, h_fault_clean_lg_ss |
| loop_gain, fault | build/signoff/h_fault_diodes_lg_tt, h_fault_diodes_lg_ss |
| settling, clean and fault | build/signoff/h_fault_clean_settling_tt, h_fault_diodes_settling_tt |
| cm_loop, fault | build/signoff/h_fault_diodes_offset_cm_tt |
| dc_sweep at +-0.7 of full scale, fault | build/signoff/h_fault_diodes_dc_tt |
| cm_loop and dc_sweep, clean | build/signoff/modulator |

The LVS run is `signoff run signoff/opamp_core.toml --only lvs`. The loop_gain runs are
`signoff sim signoff/modulator.toml loop_gain --corner NAME --samples 0`. tb_noise.sp was run with
benches/compose.py on each loop_gain run folder, with SIGNOFF_HEADER and SIGNOFF_NETLIST set to its
spec/loop_gain/NAME/header.spice and cells.spice and HOME set to its spice folder. The first-stage
gain and the level of o1p were printed by a copy of that deck with two more lines, on the same run
folders.
