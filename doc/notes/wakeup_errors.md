# Bias and pair A common mode not settled at ready

With the release 0.5 us before a rising edge, RDY comes 63 us after the release. The first wake-up
bench read the first-stage bias (copied by a monitor unit of the tail mirror) exactly at the RDY
crossing and found it 3.5 % from its value 20 cycles later at typical, against 2 %. Pair A's common
mode at the end of its last on phase before ready was 20 to 44 mV from its later value at three of
the four corners.

Cause: the RDY crossing lies about 1 ns after a rising clock edge, inside a kick of a few millivolts
on vbp1 that recovers in about 0.5 us, and 1.3 mV of vbp1 is 3.4 % of the tail current. The bias
itself had settled. Pair A's common mode suffered from the CMFB control node rising above VDDA at its
first turn-on (see the note on the CMFB at turn-on).

Fix: vbp1 has 0.25 pF to VDDA (CD in the bias block), the bench samples the bias 5 ns before the
rising edge at ready and 20 cycles later, and it shows that this reference is final by printing the
drift between 20 and 40 cycles after ready (bias_reference_drift_pct). With the ramped CMFB drive the
wake-up bench on the schematic gave a bias error below 0.0001 % at all four corners, and common-mode
errors of 18.7 mV (pair A) and 5.5 mV (pair B) at typical, 8.4 and 0.9 mV at ss_1p08V_0C, 9.5 and
1.9 mV at ss_1p08V_70C, and 19.3 and 9.5 mV at ff_1p32V_70C (scratch runs with signoff sim).

With the drawn core, the sign-off run gave pair A 14.0 mV at typical, 4.2 and 6.2 mV at the slow
corners and 14.2 mV at ff_1p32V_70C. Its common mode in the reset phase settles below its value in
every later phase, although the control node ends each of those phases at the same voltage, so some
charge on the control node differs between the first turn-on after power-down and the later ones. The
cause is not found yet.
