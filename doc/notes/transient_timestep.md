# Whole-circuit transients stopped with 'timestep too small'

Long transients with the kit's standard cells stopped at random points with 'timestep too small' on one
of the first nodes of the netlist: most often at a clock edge, sometimes during the supply ramp of the
wake-up bench, and at ss_1p08V_0C already in the operating point. The same deck ran through with
another maximum step or the other integration method. A cut-down deck of only the phase generator,
comparator and sequencer failed the same way, so the cause lies in the simulation of the digital cells
and not in the analog loop.

Fixes, in every transient bench:

- `trtol=1` tightens the truncation-error control. It removed the failures in the cut-down deck.
- `rshunt=1e12` gives every node 1 TOhm to ground. The operating point at ss_1p08V_0C then converges,
  because the held capacitor plates have a defined level. A held plate at 0.6 V loses about 9 aC in a
  half cycle, which is 9 uV on C_I1.
- The wake-up bench ramps its supplies over 20 us instead of 2 us. With the 2 us ramp every attempt at
  ss_1p08V_0C stopped near 0.3 V of supply, while 20 us (and 0.2 us) ran through.
- The bench runner tries the next entry of a fixed list of maximum steps and integration methods when
  ngspice stops short. Nothing else in the deck changes, and a run that fails on every entry fails the
  bench.

The cost is CPU time: with `trtol=1` the 256-cycle deck takes longer than the 10-minute line of the
plan (see the README).
