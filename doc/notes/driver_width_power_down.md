# Driver width and the power-down current

## Failure

The redrawn core first had its output drivers (MDA1, MDA2, MDB1, MDB2) at 2.8/4 um, which gave the
extracted core 58.4 deg of phase margin at ff_1p32V_70C on its own loop bench. In the modulator's
power-down bench at ff_1p32V_70C (revision 942cdc4, extracted core) the current on VDDA rose to
51.8 nA against the 50 nA limit.

## Cause

Most of the power-down current on VDDA is drain leakage of the off output drivers (see the note on
the power-down current), and it grows with their width.

## Fix

The drivers are drawn at 2.6/4 um again (revision d5abad3). The power-down current is 48.3 nA, and
the phase margin of the core's own loop bench is 56.0 deg at ff_1p32V_70C, the least of the four
corners (limit 55 deg). In the modulator's loop bench pair A keeps 63.4 deg at that corner.
