# The redrawn core stopped the whole-circuit transients

A redraw of opamp_core repaired the antenna, matching and coupling findings of the last review: an
antenna diode of the kit on every enable track, first-stage and output loads in common centroid,
shielded twin tracks for o1p and o1n, and a half-size dummy on each Miller plate. On its own
configuration it passed DRC, LVS, the phase-margin row (58.3 to 81.0 degrees) and the antenna deck
with no item.

In the modulator's settling bench at ff_1p32V_70C the extracted redraw failed:

| Solver | Result |
|---|---|
| KLU | stopped at 30.0 us, singular matrix at a CMFB capacitor node (xop.xcma_sp) |
| default, rshunt 1e12 | still running after 5 CPU-minutes, where the drawn core of the sign-off takes about one |

A hand-spliced copy of the same deck with the default solver had stopped at 30.0 us naming the
internal node of one of the new antenna diodes. The cause is not found. The redraw was merged and then
reverted, so its commits stay in the history, and the sign-off keeps the core as it was, so the antenna, centroid and coupling findings and
the plate dummies are still open. The next step is to bring the diodes in alone and run the settling
bench at ff on them before the matching changes follow.
