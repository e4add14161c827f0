# Whole-circuit transients stopped with 'timestep too small'

Long transients with the kit's standard cells stopped with 'timestep too small' at a rising clock
edge, about once a millisecond, on whichever node comes first in the netlist (most often ibias). The
step taken across the edge gives a NaN Newton iterate in the OSDI PSP devices, which have no voltage
limiting, and no smaller step recovers. A changed maximum step or integration method only moved the
stop to another edge, so the bench runner's list of retries hid the fault instead of curing it.

## What was tried

Runs of the dc_sweep deck cut to 2 ms (64 cycles) at tt_1p20V_27C and 0.3 of full scale, one ngspice
process each:

| Clock source | Integration | Result |
|---|---|---|
| PULSE, 2 ns edges | gear and trap, 100 and 200 ns, trtol 1 | stopped at an edge, every setting |
| repeating PWL (td, r=0), 2 ns edges with a point every 0.1 ns | gear, 200 and 100 ns, trtol 1 | stopped at 1.9375 ms, both steps |
| the same, the period boundary moved into the low phase | gear, 200 ns, trtol 1 | ran through |
| PWL written out in full, 2 ns edges with a point every 0.1 ns | gear, 200 ns, trtol 1 | ran through |
| PWL written out in full, plain 2 ns ramps | gear, 200 ns, trtol 1 | stopped at 1.5625 ms |
| PWL written out in full, 0.5 ns edges with a point every 0.1 ns | gear, 1 us, trtol 7 | stopped at 1.34375 ms |

Two causes are at work. A fast edge gives the NaN iterate, and a point every 0.1 ns over a 2 ns edge
avoids it. The repeating PWL also stopped at an edge that coincides with its period boundary, where
ngspice adds the period to the pattern's own times, so the clock is written out in full.

## Fix

- `benches/clock_pwl.py` writes the clock as one PWL source for 270 cycles (each edge now 0.4 ns long
  with a point every 0.2 ns, see the note on the simulation cost; at first each edge was 2 ns long with a
  point every 0.1 ns). The Makefile builds it into `build/benches/clock.inc` with the netlists.
- Power-down, run and reset steps use `edge_source` from `benches/sources.inc`, a 2 ns edge with a
  point every 0.2 ns.
- The wake-up bench's supplies rise over 20 us as a PWL (`supply_ramp`, from the same script), first
  with a point every 10 ns and now every 200 ns. A plain 20 us ramp stopped at ss_1p08V_0C near 0.4 V of supply, while the pointed
  ramp, a 20 ns maximum step and reltol 1e-4 each ran through; the pointed ramp costs the least.
- The bench runner runs each deck once. A stop fails the bench.
- The wrdata reader keeps the later of two rows with equal times.

## Integration settings and CPU

With the clock written out, the 64-cycle deck gave these CPU times (seconds for 64 cycles, seven
runs sharing eight cores) and DOUT against the first row:

| Integration | CPU | DOUT |
|---|---|---|
| gear, trtol 1, 200 ns | 254 s | reference |
| gear, trtol 7, 1 us | 154 s | same 63 bits |
| gear, trtol 7, 2 us | 151 s | differs from bit 8 |
| trap, trtol 7, 1 us | 136 s | differs from bit 48 |
| trap, trtol 7, 200 ns | 189 s | differs from bit 8 |

Gear with trtol 7 and a 1 us step ran through at tt, but in the sign-off run it stopped at both slow
corners: dc_sweep at 1.5 ms (ss_1p08V_0C) and 6.28 ms (ss_1p08V_70C), and wakeup during the supply ramp
at 4.6 and 6.6 us. The whole-circuit decks therefore keep gear with trtol 1 and a 200 ns maximum step,
and the CPU line of the plan is still missed (see the README).
