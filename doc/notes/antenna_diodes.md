# Antenna diodes of the drawn core

## Failure

The kit's antenna deck (KLayout, `make antenna`) flagged 66 items on the drawn core: the
cumulative metal over gate area of the enable tracks (ena, ena_b, enb, enb_b) lay at 207 to 352
against the Ant.b limit of 200, from metal2 up to TopMetal2. The switches on these tracks have
0.13 um gates, so little gate area carries long tracks.

## First fix, taken back

A redraw put a kit diode on each enable track in every row: N-diodes (dantenna, to VSS) in the
NMOS rows and p+ diodes (dpantenna, to VDDA) in the N-well row. The deck then found no item, but the
modulator's settling bench at ff_1p32V_70C stalled (see the note on the redrawn core).

## Cause

Spliced decks of that bench at ff_1p32V_70C, run to 40 us with a 60 s limit, with the extracted
core:

| Diodes in the core | Result |
|---|---|
| none | ran, 4 s |
| dpantenna only | ran, 3.8 s |
| dantenna only | stopped by the limit |
| dantenna with only its area diode (darea) | stopped by the limit |
| dantenna with only its perimeter or its corner diode | ran, about 4 s |
| darea copied unchanged into the deck | stopped by the limit |
| darea with tt = 0, or without its breakdown terms, or with rs = 0 | ran, 4.3 to 4.9 s |

The stall comes from the kit's darea model as it stands (a 0.7 us transit time with a soft
breakdown, nbv = 48.9, behind a series resistance) and not from the layout. The kit's model is not
the project's to change.

## Fix

The core keeps one p+ diode on each enable track in its N-well row and no N-diode. The metal3
trunks join the tracks of the other rows to them, and the metal2 pieces of those rows stay
within the ratio on their own: `make antenna` finds no item, LVS matches the schematics (which
hold the same four diodes in cmfb.sch), the core's area stays 12,555 um2, and the settling bench at
ff_1p32V_70C runs in its usual time (21 runs, 222 CPU-seconds).

`make antenna` runs in `make check` and fails on any item, or on a report that is missing or has
no items section.
