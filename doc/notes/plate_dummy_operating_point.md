# Loop-bench operating point with the plate dummies at ss_1p08V_0C

## Failure

The modulator's loop-gain bench on the redrawn core (revision 23688b0, extracted) met both phase
margins at all four corners on the nominal die, 65.5 deg being the least. Run with mismatch at
ss_1p08V_0C, 3 of the 20 samples gave no value: sample 5 still needed ngspice's transient fallback
after the settled start, and in samples 14 and 17 even the transient fallback stopped with
'timestep too small'. Six more reached a true DC point only from the settled start. On the core
without the redraw all 20 samples at that corner converged directly. Mismatch rows are signed off
at tt_1p20V_27C only, where all 20 samples converge.

## Cause

Sample 5, phase 1, run by hand without the nodesets of the settled start:

| Change to the extracted core | Operating point |
|---|---|
| none | fallback, 239 mV between the outputs |
| dummy gates tied to VSS | fallback |
| dummy junction areas set to almost zero | fallback |
| dummies moved to nodes of their own, so the draws of every device stay the same | direct, 0.5 mV |
| dummies removed, which also shifts the draws of the devices after them | direct, 3.9 mV |

The dummies on the plates are the trigger, through neither their gates nor their junctions alone.
The plates of the pair that is off float behind an open nulling device, with little more than
rshunt (1e12 ohm) to set their level, which is the likely reason why Newton is so sensitive there.
A shunt of 1e10 ohm reached the point but spoiled the loop measurement, so it is no fix.

## Fix

Not in place yet, because it belongs in the modulator's loop benches. A DC path of 1e12 ohm from
each plate to its first-stage output (zap and zbp to o1p, zan and zbn to o1n), reached by net name
as the control nodes are, gave a direct operating point in samples 5, 14 and 17, with phase margins
within 0.7 deg of those with the dummies moved off the plates. The path is six orders above the
loop's own DC paths, so it leaves the loop alone. With 1e11 ohm, sample 5 fell back again, so the
value must be checked over all 20 samples at every corner before the path goes into the benches.

With the drivers back at 2.6 um (revision d5abad3) the draws changed, and samples 15 and 17 at
ss_1p08V_0C gave no value. The same 1e12 ohm paths gave both a direct operating point.
