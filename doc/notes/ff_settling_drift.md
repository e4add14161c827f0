# Outputs creep after settling at ff_1p32V_70C

At typical each pair settled to 0.1 % in about 2 us (pair A) and 1 us (pair B). At ff_1p32V_70C the
outputs first settled as fast, but then kept creeping in the same direction for the rest of the phase:
pair A's difference moved by about 1 mV and pair B's by tens of millivolts over 14 us, and 9 of the
20 mismatch samples at typical crept as well.

Cause: leakage of the open summing switches of the other integrator. Its held plates sit about VDDA/2
above the active summing node, so each 0.3/0.13 um switch leaks a few hundred picoamperes at
ff_1p32V_70C even with no gate drive, and nanoamperes once the summing node sits below VSS (see the
note on the summing nodes after the reset). The charge leaves the held plate and lands on the active
summing node, so both integrators drift. Lengthening the switches had made it worse. The input pair's
gate current is 22 pA at typical and 82 pA at the fast corner (see the note on gate leakage), too
small to explain it.

Fix: the summing switch of each C_I is a T-switch. Two series devices (MS3 and MS5, MS4 and MS6) open
together, and the midpoint between them is tied to VSS by MT1 and MT2 in the other phase, so the inner
device has the summing node on one side and about 0 V on the other and leaks nothing that matters.
What the outer device leaks goes to VSS, not into the active integrator. Together with the reset
level, settling at ff_1p32V_70C now takes 2.28 us for pair A and 1.82 us for pair B, and all 20
mismatch samples at typical settle, the worst in 3.53 us (scratch runs of the settling bench on the
schematic).
