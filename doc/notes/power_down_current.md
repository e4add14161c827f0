# Power-down current comes from the output drivers

## Currents at ff_1p32V_70C with the footers

Since each output pair's drivers stand on an NMOS footer that is off in power-down (see the note on
the footers), the bench reads 13.71 nA on VDDA (phase 2 entry, 13.26 nA from phase 1) against the
project's 40 nA (`signoff sim signoff/modulator.toml power_down --corner ff_1p32V_70C` on 27a6325,
extracted core). Each figure below is the average over 250 to 312.5 us after the phase 1 entry, from
a scratch copy of that run's deck in which the modulator has a zero-volt source in each block's
supply pins. The core is extracted from its layout, and every other block is simulated from its
schematic.

| Supply and block | Current (nA) |
|---|---|
| VDDA, opamp_core | 7.45 |
| VDDA, bias | 2.85 |
| VDDA, comparator | 2.45 |
| VDDA, integrator 2 | 0.52 |
| VDDA, total | 13.27 |
| VDDD, phase generator | 88.85 |
| VDDD, sequencer | 55.08 |
| VDDD, comparator | 8.90 |
| VDDD, total (logic leakage, reported) | 152.84 |

Integrator 1 has no supply pin. Without the sequencer's clock gate (a6cf9c7) the logic leakage of
the same bench fell to 140.05 nA (clean-clone sign-off of 415e938), and VDDA stayed at 13.71 nA. The
sections below record the state before the footers.

## Before the footers

In power-down the bias block turns every mirror off (vbp1 to VDDA, the mirror legs open) and pulls
vbp2 to VSS. The CMFB switches then take both control nodes to VSS, the loads are fully on, and all
four outputs rest at VDDA as in an off phase, with the driver gates held at VSS. Every driver (a
2.6 um by 4 um NMOS) therefore has 1.32 V across it at ff_1p32V_70C, where a DC deck of one such
device at VGS = 0 gives 8.9 nA (7.2 nA at VDS = 0.66 V, 5.3 nA at L = 8 um, 4.1 nA at W = 1.3 um). It
is subthreshold current of a leaky corner, not gate or junction current (23 pA with the source
open). The four drivers draw about 41 nA through the loads, 83 % of the VDDA current.

The power-down bench asserts PD while converting, 5 us into phase 1 and, in a second entry, 5 us
into phase 2, and averages the supply currents over two whole cycles from about three cycles after
each entry. Entered from conversion, the current reads 49.96 nA (phase 2 entry, 49.60 nA from
phase 1), against 45.8 nA from the old bench, which started from an operating point with PD already
high. It still falls by about 0.5 nA a cycle in the window, so the figure is on the high side of the
final value.

## Currents at ff_1p32V_70C

Each figure is the average over 250 to 312.5 us, two whole cycles that start about three cycles after
PD was asserted in phase 1. It comes from a copy of the power-down bench's netlist with a zero-volt
source in each block's supply pin and in the VDDA connection of each device of the extracted
opamp_core (run under build/ from the bench's run folder of `signoff sim signoff/modulator.toml
power_down --corner ff_1p32V_70C`). The phase 2 entry gives the same split within 0.4 nA. The core is
extracted from its layout, and every other block is simulated from its schematic.

| Supply and block | Current (nA) |
|---|---|
| VDDA, opamp_core at its supply pin | 43.8 |
| of which the output loads (20 units of 0.5 um by 0.5 um), carrying the driver leakage | 41.6 |
| of which the CMFB drive units (MR, gate at vbp2) | 2.1 |
| of which the tail (6 units of 1 um by 2 um) | 0.3 |
| VDDA, bias | 2.8 |
| VDDA, comparator | 2.5 |
| VDDA, integrator 2 | 0.5 |
| VDDA, total | 49.7 |
| VDDD, phase generator | 87.0 |
| VDDD, sequencer | 55.1 |
| VDDD, comparator | 8.9 |
| VDDD, total (logic leakage, reported) | 150.9 |

The devices of the core do not add up exactly to its pin current, because nodes that still drift
draw capacitive current from VDDA. The logic leakage is that of the kit's standard cells, which have
no power gating.

## Turning the loads off instead

Outside the core the current can only be cut by a different power-down state, and the one tried
does not keep the wake-up rows. With vbp2 pulled to VDDA in power-down (a PMOS in place of the NMOS
pull-down in the bias), the control nodes go to VDDA, the loads turn off, the outputs discharge
through the drivers within about five cycles, and the bench reads 6.0 nA. At the release, however,
the reset level vrst rises from VSS to about VDDA/2 within a microsecond, the integrator plates that
the reset switches hold at vrst lift the now floating outputs, and the sense capacitors push both
control nodes 292 mV above VDDA (wake-up bench at ff_1p32V_70C). With the reset switches also held
open until the phases run (eq1 and eq2 gated with run in the phase generator), that overshoot is
gone and the bench reads 6.1 nA, but the control nodes sit at VDDA for the whole power-down, which
the cmfb_headroom row (at least 100 mV below VDDA once the supplies are up) does not allow, and pair
A's common-mode error at ready rises from 14.2 to 18.9 mV against 20 mV. Neither change is kept.

## How far it falls

A scratch copy of the bench that stays in power-down for 1.1 ms after the phase 1 entry (extracted
core with the antenna diodes, ff_1p32V_70C) gives these two-cycle averages of the VDDA current:

| Cycles after the entry | Current (nA) |
|---|---|
| 2 | 50.07 |
| 8 | 48.23 |
| 14 | 46.77 |
| 20 | 46.14 |
| 35 | 45.90 |

The current settles near 45.9 nA after about 20 cycles, so the 40 nA margin is missed by about
6 nA even when settled. The sign-off bench keeps its shorter window, which reads high.

A driver that leaks less is a change inside opamp_core: for example an NMOS footer under each pair's
drivers that is off in power-down, or a power-down state in which the drivers' drains are not at
VDDA while the control nodes stay inside the headroom row.

The revisions a6cf9c7 and 415e938 named here were tries that did not land; git log does not hold
them, and their changes reached the history in later commits.
