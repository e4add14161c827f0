# Summing nodes below ground after the reset

With the first reset, the held plates of C_I1 and C_I2 were shorted to each other in each pair's off
phase but had no common-mode level, so leakage in power-down pulled them towards VSS. Each C_I then
held nearly VDDA while its pair was off, and once the pair came on with its outputs at VDDA/2 the
summing nodes sat far below ground. The settling bench read them at the end of each phase at -291,
-174, -197, -144 and -60 mV over the first cycles at tt_1p20V_27C (scratch run of the old circuit).
The charge packets of the reset cycle made it worse: C_S1 carried whatever it held from power-down,
and in the first phase 2 C_DC2 stepped by VDDA while C_S2 had sampled a pair A that was still leaving
VDDA.

Fix: in power-down and in each off phase of the reset, both plates on the summing side of each C_I
are tied to a reset level just above VDDA/2 (ME1, ME2). With the outputs at VDDA, C_I then holds
VDDA/2 less a few tens of millivolts, which is its zero-signal charge, so the summing nodes start a
little above ground when the pair comes on. The level comes from a PMOS divider in the bias block
(MR1 to MR4), which draws current only from the release of power-down to RDY. Its upper device is
twice as wide as the lower one, which puts the level 40 to 60 mV above VDDA/2, so the error lands
above ground. The charge packets of both integrators are gated off while the reset is asserted (p1s
and p2s in the phase generator), so neither C_S1 nor C_S2 nor C_DC2 reaches a C_I before RDY.

The example in the review, the summing plate tied to VSS while the pair is on, leaves the opamp with
both inputs at VSS and no feedback, so its differential output runs to a rail. It was not used.

The row summing_floor reads both summing nodes 20 ns before the end of every phase after the reset.
The charge kick at the start of a phase, which is a capacitive divide of the full-scale packet and
reaches -130 to -175 mV for a few hundred nanoseconds, is printed beside it as v_sum_kick_mv and is
not part of the row. The T-switches (see the note on settling at the fast corner) keep that kick
away from the held plates.
