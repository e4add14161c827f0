# A decision that hangs in the long decks at ss_1p08V_0C

## Failure

With the footers in the core, the dc_sweep deck at ss_1p08V_0C and 0.3 of full scale gave an error
of 0.1392 %FS and a model gap of 0.1709 %FS, against 0.0195 and 0.0122 before the footers (both
met, limits 1 and 0.5 %FS). Its largest clock-to-done delay was 31.26 us: at the 37th decision after
RDY, v2 was 0.15 mV, the comparator's latch outputs fell together to about 0.548 V and stayed there
for the whole cycle, done never rose, and the phase generator, which ends phase 2 on done, held
phase 2 until the next strobe resolved it 20 ns after its edge. The integrators held their charge,
so the cycle was lost rather than wrong (scratch copy of `signoff sim signoff/modulator.toml
dc_sweep --corner ss_1p08V_0C --at vin_fs=0.3` on 27a6325, saving the latch nodes up to 1.282 ms).

## Cause

The hang comes from the long decks' tolerances, not from the comparator. A copy of the decision
testbench at ss_1p08V_0C with the input common mode at 0.52 V, as in the whole circuit, and a step
from -x to +x between two strobes gives:

| Options | Maximum step | +0.15 mV | +0.05 mV | +0.01 mV |
|---|---|---|---|---|
| reltol 1e-6 (the decision bench) | 1 ns | 6.8 ns, right | 7.1 ns, right | 7.6 ns, right |
| reltol 1e-6 | 1 us | 6.8 ns, right | 7.1 ns, right | 7.6 ns, right |
| reltol 1e-5 | 1 us | 6.7 ns, right | 6.9 ns, right | 7.3 ns, right |
| reltol 1e-4 | 1 us | 7.0 ns, wrong | 12.5 ns, right | no done |
| reltol 1e-3 (the long decks) | 1 ns | 19.1 ns, right | 30.3 ns, wrong | 44.7 ns, right |
| reltol 1e-3 (the long decks) | 1 us | no done | no done | no done |

Each entry is the clock-to-done delay of the second decision and whether y took the sign of the
input. While its tail conducts, the latch regenerates with a time constant of the order of picoseconds (an
estimate: a few femtofarads on each output against near a millisiemens). With reltol 1e-3 Newton
accepts an iterate once no node moves by more than about 0.5 mV at the latch's 0.55 V, so an
imbalance below that is not carried reliably from one time point to the next, and the gear method, taking
steps much longer than the regeneration time constant, damps the growing mode instead of following
it. The latch then settles at its balanced point, where the cross-coupled devices are near their
threshold and carry almost no current, and once the step has grown towards the 1 us maximum nothing
moves it. With a 1 ns maximum step the same loose tolerance still resolves, but late and with
either sign. In the long decks a decision on less than about 1 mV of v2 is therefore arbitrary, and
rarely it is not taken until the next strobe.

## What was done

Nothing in the circuit. The comparator resolves 10 uV within 8 ns at this corner when the
simulation follows it, and on silicon the input noise makes such decisions random in any case. The
long decks keep reltol 1e-3, because reltol 1e-5 on 264 whole-circuit cycles would cost several times
the CPU budget. The hang is the reason trtol 2 stays out of the long decks (see the note on the
simulation cost): at trtol 2 the same decision hung for three cycles, the error rose to 0.9229 %FS
and the gap to 0.89 %FS, above the 0.5 %FS of model_agreement. dc_sweep prints the largest
clock-to-done delay as decision_ns, so a hang shows as a delay of a whole cycle in its log.

After the bench edges went to a point every 0.4 ns (b961ec7), the dc_sweep deck at ss_1p08V_0C took
that decision without a hang, and its error and gap are back at 0.0195 and 0.0122 %FS: the event
follows the time points, and a later change may bring it back at some corner.

With 0.4 ns clock edges (07efa98) the same deck at ss_1p08V_0C hung again, for long enough to read
an error of 0.9692 %FS, and its script failed on a decision that had not ended when the trace did.
The rising edge, which strobes the comparator, went back to 2 ns with a point every 0.2 ns, and the
deck returned to the figures of 47f3338, one-cycle hang included (see the note on the simulation cost).

With the trapezoidal rule in the dc_sweep decks (679f806), the deck at ss_1p08V_0C took the same
decision in 5.8 ns without a hang, and its error and gap read 0.0195 and 0.0122 %FS again. Trap does
not damp the latch's growing mode as gear does; the decks that keep gear (wake-up, settling, long
run) can still hang on such a decision (see the note on the simulation cost).

The revisions 07efa98 and 47f3338 named here were tries that did not land; git log does not hold
them, and their changes reached the history in later commits.
