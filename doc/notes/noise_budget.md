# In-band noise above its budget

The plan budgets 35 uV rms of input-referred circuit noise in the band: 24 to 26 uV of kT/C, 18 uV of
opamp thermal noise and 15 uV of flicker noise. The estimate that the sndr_model bench makes from
.noise and kT/C on the extracted core is higher at every corner. The figures below are those of the
sign-off that .ci/run made on a clean clone of revision 250a06b, and a `signoff sim
signoff/modulator.toml sndr_model` run of the same circuit gave the same.

| Corner | kT/C | Opamp thermal | Flicker | Total | Peak SNDR (model) |
|---|---|---|---|---|---|
| tt_1p20V_27C | 22.8 uV | 28.4 uV | 34.5 uV | 50.2 uV | 68.4 dB |
| ss_1p08V_0C | 21.7 uV | 30.9 uV | 33.9 uV | 50.8 uV | 68.5 dB |
| ss_1p08V_70C | 24.3 uV | 33.3 uV | 38.3 uV | 56.3 uV | 68.1 dB |
| ff_1p32V_70C | 24.3 uV | 30.3 uV | 37.5 uV | 54.0 uV | 68.4 dB |

Cause: flicker noise at the summing nodes is the largest term. The input devices are 2/2 um and the
NMOS loads 1.2/4 and 1.08/4 um; the bench reads only the total at the summing nodes, so the share of
each device was not separated. The thermal term counts the switch resistances once more on top of
kT/C, so that part of the estimate errs high.

Fix: none yet. Peak SNDR meets its 66 dB limit with about 2 dB to spare at every corner and over
the mismatch samples, and misses the 72 dB stretch row. Larger input devices would lower the
flicker term at the cost of first-stage capacitance, which the phase margin of pair A has little
room for. Chopping the first stage is the other way, and it is not in the plan.
