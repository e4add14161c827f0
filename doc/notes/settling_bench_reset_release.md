# The settling bench released its reset 50 ns after the clock edge

## Failure

The settling bench at ss_1p08V_0C gave two different end states with the circuit unchanged, chosen
by the point spacing of the clock edges (see the note on the simulation cost). Copies of the deck of
the clean-clone sign-off of 6daa757, run in scratch folders:

| Clock edge points | final output A | final output B | summing floor |
|---|---|---|---|
| every 0.2 ns (the benches' clock) | 485.91 mV | 367.80 mV | 4.94 mV |
| every 0.1 ns | 501.34 mV | 399.05 mV | -15.59 mV |
| every 0.2 ns, 20 ns maximum step | 486.35 mV | 368.01 mV | 4.81 mV |
| every 0.2 ns, chgtol 1e-16 | 485.77 mV | 367.72 mV | 4.90 mV |

The maximum step and the charge tolerance left the result where it was; only the edge points moved
it. A copy with reltol 1e-4 found no operating point.

## Cause

The bench released the phase generator's reset and raised RDY at 62.55 us, 50 ns after the clock
edge that starts the first conversion. The first decision after the reset is taken on v2 = 0
exactly, because both pairs leave the reset with equal outputs, and at the long decks' reltol of
1e-3 the time that the latch takes to resolve a zero input is arbitrary (see the note on the
decision that hangs in the long decks). Saving the phases around the edge showed:

- with 0.2 ns edge points the comparator's done rose about 10 ns after the edge, so phase 1 began
  while the reset still held the charge packet of integrator 1 (p1s) off, and the packet came 40 ns
  into the phase;
- with 0.1 ns edge points done did not rise until the reset fell at 62.55 us, so the phase and its
  packet began together.

The first phase's end state follows that order by 15 to 31 mV, and the rest of the run carries it.
Neither order is the circuit's: the sequencer's flop raises RDY and drops the reset within about
2 ns of the clock edge, before any done, so in the whole circuit the packet always starts with
the phase.

## Fix

Both settling decks (the sign-off's and the model's) now release the reset and raise RDY at
62.502 us, 2 ns after the edge, as the sequencer's flop does. In copies of the same decks:

| Corner | 0.2 ns edge points: final A / B, floor | 0.1 ns edge points: final A / B, floor |
|---|---|---|
| tt_1p20V_27C | 498.37 / 372.92 mV, 22.93 mV | 498.37 / 372.91 mV, 22.92 mV |
| ss_1p08V_0C | 501.32 / 398.97 mV, 7.52 mV | 501.32 / 399.02 mV, 7.51 mV |
| ss_1p08V_70C | 501.70 / 392.93 mV, 14.62 mV | 501.71 / 392.94 mV, 14.62 mV |
| ff_1p32V_70C | 495.79 / 385.43 mV, 31.32 mV | 495.81 / 385.45 mV, 31.34 mV |

so the result no longer follows the edge points, and the first packet now lands whole: output A
ends within 4.3 mV of the 500 mV that the packet asks for at the four corners (493.07 to 502.41 mV
over the 20 mismatch samples at typical), where it ended 14 to 49 mV short before. Over the 20 mismatch samples at typical the settling times stay at most 4.33 us
(pair A) and 4.13 us (pair B) against 10 us, and the lowest summing floor is 17.90 mV.
`signoff sim signoff/modulator.toml settling --corner ss_1p08V_0C` on the changed deck gives
4.4132 and 2.0125 us and a floor of 7.52 mV, all met. The rows now read the order that the circuit
has; the sign-off that follows this change gives the figures of the datasheet.

The revision 6daa757 named here was a try that did not land; git log does not hold it, and its
changes reached the history in later commits.
