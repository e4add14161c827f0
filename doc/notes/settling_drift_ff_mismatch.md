# Output drift of mismatch samples at the fast hot corner

The settling rows with mismatch are specified at the typical corner, where all 20 samples settle
(worst 4.20 us for pair A and 3.79 us for pair B, extracted core with the antenna diodes). The same
bench run with `signoff sim signoff/modulator.toml settling --corner ff_1p32V_70C` also draws the
20 samples at ff_1p32V_70C, and 12 of them give no settling time. The nominal ff run settles in
1.91 us.

In the failing samples the differential output does not stop moving after the step. In sample 2
pair A falls from 432.56 mV at 9.7 us into the phase to 432.16 mV at its end (15.6 us), and pair B
rises from 350.35 mV to 352.03 mV over the same span. The 0.1 % band is about 0.43 mV, so a drift of
a few tenths of a millivolt in the last tenth of the phase fails the measure although the linear
settling is over after about 2 us.

The T-switches on the summing nodes removed the larger creep that the nominal runs showed at this
corner (see the note on the outputs creeping after settling), and what is left needs mismatch. Its
cause is not established. The drift is slow, grows with temperature and needs mismatch, which
points at leakage of the off switches on the summing nodes and Miller plates that no longer
cancels between the two halves. Within one phase it moves the output by about 0.1 % of a full step.
It is not yet in the model's leak terms, and its effect on the SNDR has not been simulated. The
sine run of the whole circuit against the model (see the page on the sine run) is the place to
compare it.
