# Where the CPU of a whole-circuit cycle goes

The sign-off of 2026-12-22 used 363 CPU-minutes, most of it in twelve 264-cycle whole-circuit decks
at about 5.7 CPU-seconds a cycle. A machine of this project may have two cores, so the sign-off has a
budget of 180 CPU-minutes. The model agreement now comes from the dc_sweep run at 0.3 of full scale,
which removes four of the twelve long decks. This note records what the rest of a cycle costs and
what was tried to cut it.

## Devices

PSP devices in the dc_sweep deck (opamp_core extracted, the rest from the schematics):

| Block | Devices |
|---|---|
| phasegen | 148 |
| sequencer | 124 (104 since its clock gate went) |
| opamp_core | 68 |
| comparator | 37 |
| integrator2 | 20 |
| integrator1 | 18 |
| bias | 16 |
| bench buffers (4) | 16 |

The phase generator and the sequencer hold 61 % of them. ngspice evaluates every OSDI device at every
Newton iteration, idle or not: two extra copies of the sequencer with static inputs (248 more devices)
left the iteration count of a 44-cycle run at tt unchanged (78,227 against 78,253) and raised its CPU
from 153 to 302 s. Part of that rise came from a heavier machine load during the second run, but the
cost clearly follows the device count and not the activity. Stopping the sequencer's clock after RDY
therefore saves no CPU, and the gate cell that did it cost CPU of its own (see below).

## Time points

In a 44-cycle dc_sweep run at tt_1p20V_27C and 0.3 of full scale with the 0.1 ns clock points, a
cycle after the wake-up had 601 accepted points and about 86 rejected ones, at 3.2 Newton iterations
a point:

| Where | Points a cycle | Typical step |
|---|---|---|
| within 2.1 ns of a clock edge (the PWL edge itself) | 235 | 15 ps |
| 2.1 to 30 ns after an edge (the logic cascade) | 181 | 26 ps |
| 30 to 300 ns after an edge | 26 | 25 ns |
| the quiet rest of the cycle | 159 | 200 ns (the maximum step) |

Each of the 20 breakpoints of a clock edge cost about four points.

## Runs

44-cycle decks at tt_1p20V_27C and ss_1p08V_0C, 0.3 of full scale, one ngspice process each, several
sharing the eight cores, so the user CPU times compare only within a round. DOUT is compared with the
first row over its 43 bits.

| Settings | tt CPU | tt points a cycle | tt DOUT | ss_1p08V_0C |
|---|---|---|---|---|
| default solver, 0.1 ns points, 200 ns (reference) | 185 s | 601 | reference | reference, 198 s |
| KLU | 177 s | 601 | same | differs from bit 39 |
| KLU, 0.2 ns points | 160 s | 524 | same | differs from bit 39 |
| KLU, 0.4 ns points | 152 s | 483 | same | differs from bit 39 |
| KLU, 0.4 ns points, 1 us | 144 s | about 380 | same | differs from bit 39 |
| KLU, 0.2 ns points, 1 us, trtol 4 | 94 s | about 280 | same | ran, differs from bit 1 |
| KLU, 0.4 ns points, 1 us, trtol 7 | 76 s | about 200 | differs from bit 1 | stopped at 1.125 ms |

The first decision after RDY is taken at v2 close to zero, so a bit that differs there says nothing
about accuracy, and the held v2 before the strobe is the better measure. KLU moved v2 by a drift that
grows by about 0.2 mV a cycle. The same drift appears with the default solver once rshunt is removed
(8.6 mV after 43 cycles in both), and with reltol 1e-4 as well, so KLU in this ngspice build ignores
the rshunt option. A 1e12 ohm shunt on every node is a small charge leak of its own on the floating
summing nodes and plates, which the fitted leaks of the model's sine-run proof may partly contain.

trtol 4 and 7 cut the CPU by half, but every run above trtol 1 at ss_1p08V_0C stopped with 'timestep
too small' at a rising clock edge (trtol 4 at 1.81 ms, trtol 7 at 0.41 to 1.31 ms), naming ibias. A
2 pF bench capacitance on IBIAS carried two 80-cycle runs through, but the full 264-cycle deck then
stopped at 5.375 ms and the wake-up deck at 1.19 ms. The stops are not understood, so trtol stays 1.

Full 264-cycle dc_sweep decks with KLU, trtol 1, 0.2 ns points and a 1 us maximum step all ran
through:

| Corner | CPU | error_pct |
|---|---|---|
| tt_1p20V_27C | 1017 s | 0.0195 |
| ss_1p08V_0C | 1110 s | 0.0073 |
| ss_1p08V_70C | 1090 s | 0.0195 |
| ff_1p32V_70C | 1066 s | 0.1294 |

KLU did not go into the sign-off. With the core redrawn for antennas and matching, the settling
bench with KLU stopped at 30 us on a singular matrix at a CMFB capacitor node, the kind of floating
node that rshunt keeps solvable. The decks keep the default solver and rshunt, and take the 0.2 ns
clock points and, in the long decks (dc_sweep, wakeup, power_run, the long run), the 1 us maximum
step. power_down keeps 200 ns, because its current averages sit within 0.1 nA of the limit.

## Smaller decks around the long ones

The rest of the sign-off was cut where a deck simulated more than its figures need:

| Change | Effect |
|---|---|
| The wake-up bench runs the modulator twice, one alignment a deck, and the late release stops at 250 us, once RDY has risen, instead of two modulators for 1.45 ms | 5.6 against 7.7 CPU-minutes at ss_1p08V_0C, figures within 0.4 mV |
| The comparator, opamp and integrators come first in the modulator's netlist, so the model's block decks keep the die of the whole circuit without the idle sequencer and phase generator that only took mismatch draws | the comparator's offset deck takes 4 instead of 36 CPU-seconds |
| The model's amplitude sweep runs a 2 dB grid and refines by 1 dB and 0.5 dB around its best point (12 amplitudes instead of 27, four records each) | about 80 instead of 175 CPU-seconds a corner or sample, the same peak within 0.02 dB at typical |
| The DC deck ends 46 us after its 256th bit (8.125 ms) | 1.5 % of each long deck |
| A fault's sign-off run is counted through its own runs, and a command that prints its own CPU and its children's (compose and the model's sweep) is counted by that figure instead of its wall time | the sum no longer counts a fault's 4.6 minutes twice or a loaded machine's waiting |

trtol 2 was tried once more on the full dc_sweep deck at 0.3 of full scale: at tt_1p20V_27C it gave
the same figures in 855 against about 1080 CPU-seconds, but at ss_1p08V_0C it stopped at 7.34 ms
with 'timestep too small' at a p+ antenna diode of the core, so trtol stays 1.

With the footers in the core (27a6325), full dc_sweep decks at 0.3 of full scale ran at trtol 1 and
trtol 2 side by side, nine ngspice processes on the eight cores, so the CPU figures compare within
this round only:

| Corner | CPU, trtol 1 | CPU, trtol 2 | Points, trtol 1 | Points, trtol 2 | error_pct, trtol 1 | error_pct, trtol 2 |
|---|---|---|---|---|---|---|
| ss_1p08V_0C | 1105 s | 885 s | 115,244 | 89,575 | 0.1392 | 0.9229 |
| ss_1p08V_70C | 1014 s | 836 s | 112,982 | 91,003 | 0.0317 | 0.0317 |
| ff_1p32V_70C | 951 s | 771 s | 111,402 | 90,511 | 0.1294 | 0.1294 |

All three trtol 2 decks ran through, and at the two 70 C corners their 256 bits equal those of
trtol 1. At ss_1p08V_0C one decision on 0.15 mV of v2 hung for one cycle at trtol 1 and for three
at trtol 2, which put the model gap at 0.89 %FS against the 0.5 %FS of model_agreement (see the note
on the decision that hangs in the long decks). The 18 to 20 % that trtol 2 saves therefore stays out
of the sign-off.

Two changes that keep the simulated circuit went in after the sign-off of f917122 (188.6
CPU-minutes, 31.1 minutes): the clock and logic edges take a point every 0.4 ns instead of 0.2 ns
(still 2 ns ramps), and DOUT and RDY drive a 2.26 fF capacitor, the input capacitance of the kit
buffer in the typical Liberty, instead of two kit buffers. 41-bit runs (40 cycles after RDY) against
the decks of f917122, the four side by side:

| Corner | CPU before | CPU after | Points before | Points after | Bits |
|---|---|---|---|---|---|
| tt_1p20V_27C | 155 s | 141 s | 18,864 | 16,988 | same |
| ss_1p08V_0C | 162 s | 152 s | 18,885 | 17,416 | differ from bit 37 |

At ss_1p08V_0C the bits part at the decision on 0.15 mV of v2 that hangs in the deck before the
change (see the note on the decision that hangs in the long decks), whose sign the long decks'
tolerances leave open either way.

The clean-clone sign-off of b961ec7, with both changes, summed to 185.6 CPU-minutes against 188.6
for f917122, and .ci/run took 28.1 against 31.1 minutes (f917122 shared its first 14 minutes with
one other simulation). Every row stayed met, and the dc_sweep deck at ss_1p08V_0C no longer hangs
(error 0.0195 %FS, gap 0.0122 %FS). The settling bench at ss_1p08V_0C, however, moved more than
the bits suggest: `signoff sim signoff/modulator.toml settling --corner ss_1p08V_0C` gives

| Figure | f917122 | b961ec7 |
|---|---|---|
| final output of pair A | 485.91 mV | 501.34 mV |
| final output of pair B | 367.80 mV | 398.79 mV |
| settling time of pair B | 1.886 us | 2.011 us |
| summing floor at the phase ends (row summing_floor, at least -20 mV) | 4.94 mV | -15.62 mV |
| lowest summing node within a phase | -155.48 mV | -155.26 mV |

with the circuit unchanged, so this bench's end state at that corner depends on the time points
taken by some tens of millivolts. The row is met in both, with 4.4 mV to spare in the later run. The
cause was the bench's reset release 50 ns after the clock edge, which let the arbitrary resolution
time of a decision on zero choose the order of the first phase and its packet; both settling decks
now release it 2 ns after the edge, as the sequencer does (see the note on the settling bench's
reset release).

The CPU time of a run also follows the load of the machine. The tt deck at 0.3 of full scale took
960 CPU-seconds in the clean-clone sign-off of 449ce21 and 1169 in a scratch run beside seven other
simulations, with the design changed only by the antenna diodes and the order of the netlist.

## The sequencer's clock gate

The sequencer stopped its own clock with a kit clock-gate cell (sg13g2_lgcp_1, 20 devices) once RDY
was high. Since every device costs CPU at every Newton iteration whether it switches or not, the
gate cost more CPU than the clock that it stopped, and it is gone: the three registers now take CLK
directly and keep their state after RDY because their D inputs no longer change. 41-bit runs
(40 cycles after RDY) of the dc_sweep deck at 0.3 of full scale, four side by side:

| Corner | CPU with the gate | CPU without | Points with | Points without | Bits |
|---|---|---|---|---|---|
| tt_1p20V_27C | 145 s | 137 s | 16,813 | 16,723 | differ in the first 9, then the same |
| ss_1p08V_0C | 154 s | 137 s | 17,239 | 16,151 | differ from bit 37 |

At tt the first bits after RDY are decided on a v2 close to zero, and the two bitstreams meet from
the tenth bit on. At ss_1p08V_0C they part at the decision on 0.15 mV that hangs in these decks.

Two copies of the sequencer, with and without the gate, were run side by side from the same
buffered 32 kHz clock for the three cycles after RDY (94 to 250 us). The mean VDDD current was
2.21 nA with the gate and 3.12 nA without at tt_1p20V_27C (1.1 nW more), and 64.6 nA with the gate
and 56.0 nA without at ff_1p32V_70C (11 nW less), where the gate cell's leakage outweighs the
registers' clock.

## A stop at ss_1p08V_0C without the clock gate, and 0.2 ns edges again

The clean-clone sign-off of a6cf9c7 (no clock gate, 0.4 ns edge points) took 14.5 instead of about
17.3 CPU-minutes for each dc_sweep command, but its deck at ss_1p08V_0C and 0.3 of full scale
stopped at 6.53126 ms with 'timestep too small', 5 ns after a rising clock edge. The same deck rerun
alone stopped at the same time, so the stop is deterministic. A rerun that saved every node from
6.5312 ms shows all values finite at the last accepted point, 5.07 ns after the edge, with the
comparator's done_raw rising from 0.14 to 0.66 V across that one 0.38 ns step. The step after it
gives the NaN. The charge tolerance of the truncation-error check (chgtol, 1e-14 C by default) is
far above the charge of a femtofarad logic node, so those nodes barely limit the step while they
switch. chgtol 1e-15 and 1e-16 were tried on the full deck at tt and ss_1p08V_0C and were stopped
after about 1300 CPU-seconds, well over the 950 of the deck that they replace, so they stay out.

The same deck with a point every 0.2 ns on the clock edges ran through at all four corners, side
by side with the 0.4 ns deck:

| Deck at 0.3 of full scale | CPU |
|---|---|
| ss_1p08V_0C, 0.4 ns points | 767 s to the stop at 6.53 ms, about 950 s for the whole deck |
| ss_1p08V_0C, 0.2 ns points | 989 s |
| ss_1p08V_0C, 0.1 ns points | 1115 s |
| tt_1p20V_27C, 0.2 ns points | 999 s |
| ss_1p08V_70C, 0.2 ns points | 1014 s |
| ff_1p32V_70C, 0.2 ns points | 919 s |

The bench edges therefore take a point every 0.2 ns again. Neither spacing removes the cause: the
stop comes from a step that the truncation-error check lets through, and another change to the
circuit can move a step onto such an edge again. 0.2 ns points were used by the sign-offs from
6dd8787 to f917122, and ran all four corners through here.

## What remains

The long decks (five at typical and one at each other corner, about 16 to 19 CPU-minutes each
at the time of this section, 11 to 13 with trap, see below) hold about two thirds of the sign-off, so the 10-minute line for one of them stays in the
pending list, and the whole sum is printed by `make cpu` after each sign-off. Further savings need
fewer devices in the logic, or a cure for the stops above trtol 1.

## A sign-off over its budget while another run shared the machine

A `.ci/run` on a clean clone of 7e7d3d4 summed to 181.5 CPU-minutes and failed `make cpu`, while a
2048-cycle sine run took one of the eight cores. The same revision alone summed to 163.7, and
47f3338, with the same circuit and benches, to 172.1. Its eight dc_sweep commands took 130.9
CPU-minutes shared against 120.3 alone, with the same bits. Cause: the CPU time of a run follows the
load of the machine, not only the deck (what inside the processor makes it so was not examined), and
the budget leaves about 8 minutes. Fix: the sign-off's CPU is measured with nothing else running, and a
change that needs more margin than that spread has to cut the decks' cost first.

## A sign-off over its budget on the CI machine, and faster clock edges

The CI run of cadbc75, with the same circuit and benches as 47f3338, summed to 180.1 CPU-minutes and
failed `make cpu`, against 172.1 for 47f3338 on a clean clone here. Its eight dc_sweep commands took
15.1 to 17.1 CPU-minutes each. The CPU time of the same 41-bit deck (40 cycles after RDY, tt_1p20V_27C,
0.3 of full scale, default settings) varied from 148 to 227 seconds between rounds of eight runs on
this machine with nothing else started, so the budget needs a margin of tens of percent, not the 8
minutes that it had.

A profile of a 24-cycle run at typical (perf, cpu-clock samples) puts 66 % of the time in the PSP
model's evaluation and 18 % in the maths library that it calls, and 15 % in ngspice itself. ngspice's
own statistics give 90 % to the matrix load. The CPU therefore follows device evaluations, which are
the devices times the Newton iterations, and the iterations follow the time points.

41-bit runs, eight side by side, CPU compared within a round only:

| Change | tt CPU | tt points | ss_1p08V_0C CPU | ss_1p08V_0C points | v2 at the strobe |
|---|---|---|---|---|---|
| reference (gear, trtol 1, 2 ns clock edges with a point every 0.2 ns) | 148 s | 22,869 | 154 s | 23,569 | |
| trap instead of gear | 109 s | 16,032 | 123 s | 16,476 | within 0.2 mV |
| clock edges of 1 ns, a point every 0.2 ns | 139 s | 21,570 | 153 s | 22,259 | within 0.5 mV |
| trap and 1 ns clock edges | 104 s | 14,417 | 109 s | 14,876 | within 0.7 mV |
| itl4 6, 20 or 50 instead of 10 | no change | the same points and iterations | no change | the same | the same |
| abstol 1e-11 or 1e-10 | -4 to -5 % | -0.1 to -2 % | -3 to -6 % | -2 to -4 % | within 0.3 mV |
| clock edges of 0.4 ns, a point every 0.2 ns | -7 % | 20,364 | -11 % | 20,164 | within 0.3 mV |

The itl4 runs show that every rejected point (about a fifth of all) is rejected by the truncation
error check, not by a Newton iteration that ran out.

trap went on to the full dc_sweep decks at 0.3 of full scale. At tt_1p20V_27C, ss_1p08V_70C and
ff_1p32V_70C it gave the same error_pct and gap_pct as gear in 24 % less CPU (711, 738 and 661
against 931, 972 and 868 seconds), but at ss_1p08V_0C it stopped at 4.875 ms with 'timestep too
small'. A rerun that saved every node from 4.8748 ms shows the comparator's latch resolving 3.4 ns
after the rising edge in steps of 270 to 320 ps, its output y rising from 0.17 to 0.75 V in one of
them and pull_reset overshooting VDDA by 126 mV, after which no step converged. The latch's nodes
hold less charge than chgtol (1e-14 C), so the truncation check does not see them. With xmu 0.4
(damped trap) the same deck stopped at 0.906 ms, and with chgtol 3e-15 trap took more points than
gear. trap with clock points every 0.1 ns ran the deck through in about the CPU of gear. The decks
keep gear.

The clock edges went to 0.4 ns with a point every 0.2 ns (07efa98). Its clean-clone sign-off summed
to 150.6 CPU-minutes for the modulator, but the dc_sweep deck at ss_1p08V_0C and 0.3 of full scale
read an error of 0.9692 %FS, and its script failed when a decision still hung at the end of the
trace. The comparator decides about 3.4 ns after the rising edge at that corner. With the 2 ns edge
its latch starts to regenerate while the edge's points still hold the step to tens of picoseconds,
and with the 0.4 ns edge the step has already grown, so gear damps the growing mode and a decision on
a small v2 hangs for longer (see the note on the decision that hangs in the long decks). The saving
of the faster edge came from exactly those coarser steps, so it is not kept on the rising edge.

The rising clock edge therefore keeps 2 ns with a point every 0.2 ns, and only the falling edge,
which starts phase 2 and no decision, is 0.4 ns long with a point every 0.2 ns. The full dc_sweep
decks at 0.3 of full scale then gave the same error_pct, gap_pct, decision_ns and v_sum_min_mv as
47f3338 at all four corners (tt_1p20V_27C 0.0195 and 0.0244 %FS, ss_1p08V_0C 0.1392 and 0.1709 %FS
with its one-cycle hang, ss_1p08V_70C 0.0317 and 0.0000 %FS, ff_1p32V_70C 0.1294 and 0.0854 %FS), in
102,661 to 106,400 rows against about 113,000.

The wake-up bench's supply ramp takes a point every 200 ns instead of every 10 ns. The first 130 us
of that deck, up to the release, took 7.7 instead of 33.5 CPU-seconds at ss_1p08V_0C and ended in the
same state at tt_1p20V_27C and ss_1p08V_0C to the printed digit, and the four wake-up commands of the
sign-off of 07efa98 took 2.7 to 2.9 CPU-minutes each against 4.0 to 4.5 before, with every row met.

## A sign-off over its budget on a slower day, and trap in the long decks

The clean-clone sign-off of e895cd4, the circuit and benches of 51f800b, summed to 210.4
CPU-minutes and failed `make cpu`, with nothing else running and both configurations ending in
SIGNOFF PASS; `.ci/run` took 31.0 minutes. 51f800b had summed to 168.3. Its eight dc_sweep commands
took 19.5 to 21.3 CPU-minutes each (162.5 in all), the model's 14 sweeps 16.5 and the four wake-up
commands 13.8. The 41-bit deck at typical took about 200 CPU-seconds against 148 in earlier rounds.
Cause: the machine ran 25 to 35 % slower that day, and the decks left no margin for such a spread.
Fix: fewer time points for each cycle in the long decks, below.

Where the points of a cycle go, in the tt deck at 0.3 of full scale (gear, 406 points a cycle):

| Part of the cycle | Points |
|---|---|
| rising edge, 0 to 2.1 ns | 71 |
| 2.1 to 5 ns after it, where the comparator decides | 85 |
| 5 to 300 ns, the logic after the decision | 28 |
| quiet rest of phase 1 | 36 |
| falling edge and 0.5 to 5 ns after it | 101 |
| rest of phase 2 | about 65 |

The quiet parts take few points, so a larger maximum step saves little: 2 us instead of 1 us gave
17,312 instead of 17,431 rows in a 41-bit run. The points lie on the edges and in the few
nanoseconds after them, where gear's truncation-error check holds the step.

41-bit runs, eight side by side with one other simulation on the machine:

| Deck | tt CPU | tt rows | ss_1p08V_0C CPU | ss_1p08V_0C rows | bits against gear |
|---|---|---|---|---|---|
| gear, 1 us maximum step (the decks as they were) | 216 s | 17,402 | 231 s | 17,431 | |
| trap, 1 us | 173 s | 12,441 | 194 s | 12,531 | tt the same; ss_1p08V_0C from bit 40 |
| gear, 2 us | 222 s | | 241 s | | ss_1p08V_0C from bit 37 |
| trap, 2 us | 170 s | | 178 s | | |

Bit 40 at ss_1p08V_0C is the decision on 0.15 mV that hangs in the gear deck (see the note on the
decision that hangs in the long decks). The full 264-cycle decks at 0.3 of full scale with trap, in
one round of seven beside another simulation, took 15.3 (tt_1p20V_27C), 16.7 (ss_1p08V_0C), 16.8
(ss_1p08V_70C) and 14.3 (ff_1p32V_70C) minutes, against 23.2 minutes and 106,400 rows for the gear
deck at ss_1p08V_0C in the same round, which is 28 % less CPU and 29 % fewer rows (73,360 to 75,526
rows with trap). Against the gear decks of the CI run of e895cd4:

| Corner | error_pct gear / trap | gap_pct gear / trap | decision_ns gear / trap | v_sum_min_mv gear / trap | bits |
|---|---|---|---|---|---|
| tt_1p20V_27C | 0.0195 / 0.0195 | 0.0244 / 0.0244 | 1.312 / 1.300 | 1.79 / 1.69 | 12 of 256 differ, from bit 223 |
| ss_1p08V_0C | 0.1392 / 0.0195 | 0.1709 / 0.0122 | 31259 / 5.815 | 1.53 / 1.46 | differ from bit 40 |
| ss_1p08V_70C | 0.0317 / 0.0317 | 0.0000 / 0.0000 | 3.184 / 3.364 | 1.37 / 1.31 | 4 of 256 differ, from bit 145 |
| ff_1p32V_70C | 0.1294 / 0.1294 | 0.0854 / 0.0854 | 0.648 / 0.651 | -0.92 / -1.01 | the same |

At ss_1p08V_0C trap takes the decision on 0.15 mV in 5.8 ns, where gear, which damps the growing
mode of the latch, let it hang for a cycle; the error and gap go back to the 0.0195 and 0.0122 %FS
of the decks without a hang. Elsewhere the bits part late, on decisions of a small v2; error_pct
and gap_pct are the same, decision_ns agrees within 0.18 ns and v_sum_min_mv within 0.1 mV. Six extra clock points 2.5 to
5 ns after each rising edge gave the same figures in more rows (82,094), and chgtol 5e-15 with trap
was slower than trap alone; neither is kept.

An earlier circuit, with 2 ns falling edges, stopped with trap at ss_1p08V_0C at 4.875 ms (above).
The present circuit ran that deck through, and the CI run below ran all eight through, but the
cause, a latch node whose charge lies below chgtol, is not removed: a later change can bring such a
stop back, and the deck then fails its run.

The wake-up decks keep gear. With trap they ran through (3.0 and 2.9 CPU-minutes at ss_1p08V_0C and
tt_1p20V_27C) with the common-mode errors within 0.1 mV of gear, but the bias monitor's current rang
after the supply ramp: bias_error_pct read 0.56 and 0.97 % and bias_reference_drift_pct 0.149 and
0.058 % against 0.2 %, where gear reads about 0. The ringing is trap's own, not the circuit's, and
would eat the margin of a row. The other gear decks (settling, power, overload, long run, sine run)
are either short or outside CI, and stay as they were.

The clean-clone sign-off of 679f806, with trap in the dc_sweep decks only, summed to 136.4
CPU-minutes over its 170 runs, with nothing else running, and `.ci/run` took 20.5 minutes. Both
configurations ended in SIGNOFF PASS. Its eight dc_sweep commands took 11.25 to 12.56 CPU-minutes
each (95.45 in all), the model's sweeps 14.43, the wake-up commands 12.55 and the settling commands
4.23. At 0.3 of full scale the decks read the figures of the table above (tt 0.0195 and 0.0244 %FS,
ss_1p08V_0C 0.0195 and 0.0122 %FS with decision_ns 5.814, ss_1p08V_70C 0.0317 and 0.0000 %FS, ff
0.1294 and 0.0854 %FS), and the worst level at typical is -0.7 of full scale at 0.1025 %FS, as
with gear. The 10-minute line for one deck is still missed and stays in the pending list.

The clean-clone sign-off of 6dd4ec7 one day later, with the same circuit and decks and nothing else
running, summed to 152.9 CPU-minutes, and `.ci/run` took 25.4 minutes, again with SIGNOFF PASS for
both configurations and the same values in every row. Its dc_sweep commands took 12.78 to 14.01
CPU-minutes each (106.61 in all), the model's sweeps 15.00, the wake-up commands 14.08 and the
settling commands 5.08: the whole sum moved by 12 % with the speed of the machine alone, and 27
CPU-minutes of margin remained below 180.

The revisions 07efa98, a6cf9c7, 415e938, 47f3338, cadbc75, 7e7d3d4 and 51f800b named here were
tries that did not land; git log does not hold them, and their changes reached the history in later
commits.
