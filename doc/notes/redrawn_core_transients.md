# The redrawn core in the whole-circuit transients

## Failure

A redraw of opamp_core gave each Miller plate a half-size dummy, drew the first-stage and output
loads in common centroid, gave o1p, o1n and the plates balanced neighbours, and put a kit antenna
diode on every enable track in every row. On its own configuration it passed DRC, LVS, the
phase-margin row and the antenna deck. In the modulator's settling bench at ff_1p32V_70C the
extracted redraw did not finish: with KLU it stopped at 30.0 us on a singular matrix at a CMFB
capacitor node, and with the default solver it was still running after 5 CPU-minutes, where the
drawn core of the sign-off takes about one.

## Cause

The N-diodes (dantenna, to VSS) of the NMOS rows. The kit's area diode of that model stalls the
transient (see the note on the antenna diodes of the drawn core). The p+ diodes (dpantenna, to
VDDA) do not.

## Fix

The redraw is back with one p+ diode on each enable track in the N-well row and no N-diode, in the
layout and in the schematics alike. `make antenna` finds no item, LVS matches, and the settling
bench at ff_1p32V_70C runs its nominal deck in 12 CPU-seconds. The core now takes 20,462 um2. The output drivers
stay at 2.6 um (see the note on the driver width and the power-down current).

## Results

The redrawn column comes from runs of `signoff sim signoff/modulator.toml` at revision d5abad3 on
the extracted core, and the overload row from `make overload` at the same revision. The other
column comes from the extracted core without the redraw: the sign-off of revision 250a06b, except
the offset, the settling at ff_1p32V_70C and the phase margins at ss_1p08V_0C, which are runs of
revision f974e6b, the power-down current, which is the latest figure in the list of open items,
and the overload row, which is the previous overload run. Settling and loop gain
at typical include the 20 mismatch samples.

| Figure | Limit | Without the redraw | Redrawn |
|---|---|---|---|
| Settling to 0.1 %, pair A / pair B, tt_1p20V_27C | at most 10 us | 2.24 / 1.56 us | 2.37 / 1.64 us |
| Settling over 20 samples (worst), pair A / pair B, tt_1p20V_27C | at most 10 us | 4.22 / 3.77 us | 4.37 / 3.43 us |
| Lowest summing node at a phase end, tt_1p20V_27C | at least -20 mV | 20.9 mV | 26.1 mV |
| Settling to 0.1 %, pair A / pair B, ff_1p32V_70C | at most 10 us | 1.91 / 1.37 us | 2.55 / 1.44 us |
| Lowest summing node at a phase end, ff_1p32V_70C | at least -20 mV | 34.6 mV | 45.9 mV |
| Phase margin, pair A / pair B, tt_1p20V_27C | at least 55 deg | 74.8 / 79.4 deg | 71.1 / 74.4 deg |
| Phase margin, pair A / pair B, ss_1p08V_0C | at least 55 deg | 89.7 / 87.7 deg | 86.3 / 83.1 deg |
| Phase margin, pair A / pair B, ss_1p08V_70C | at least 55 deg | 83.9 / 85.7 deg | 80.7 / 80.9 deg |
| Phase margin, pair A / pair B, ff_1p32V_70C | at least 55 deg | 69.9 / 74.6 deg | 63.4 / 66.8 deg |
| Phase margin over 20 samples (worst), pair A / pair B, tt_1p20V_27C | at least 55 deg | 71.1 / 76.1 deg | 69.0 / 71.2 deg |
| Input offset over 30 samples, mean and 3 sigma, tt_1p20V_27C | none | -0.26 and 6.19 mV | 0.11 and 6.40 mV |
| Lowest Miller plate in the overload run, ff_1p32V_70C | at least -300 mV | -357 mV | -164 mV |
| Power-down current on VDDA, ff_1p32V_70C | at most 50 nA | 49.96 nA | 48.26 nA |

The common-mode loop bench reads the opamp and CMFB schematics, whose only change is the sizing
(cross loads 1.06 um). It gives 124 to 131 deg for pair A and 139 to 140 deg for pair B over the
four corners.

At ff_1p32V_70C 12 of the 20 mismatch samples of the settling bench creep past the 0.1 % band late
in the phase, on either core (see the note on the settling drift at ff). The plate dummies bring the
plates of the overload run well above the line, because each returns the channel charge that its
nulling device leaves on the plate when it opens.
