# Bias and pair A common mode not settled at ready

With the release 0.5 us before a rising edge, RDY comes 63 us after the release. At that point the
first-stage bias (copied by a monitor unit of the tail mirror) is still 3.4 % from its final value at
typical, against 2 %, and pair A's common mode at the end of its last on phase before ready is 20 to
44 mV from its value 20 cycles later at three of the four corners. Pair B is within 3 mV everywhere.

Pair A's last on phase before ready falls inside the reset cycle, its first phase after the CMFB
capacitors left their power-down preset, while pair B's ends at ready, one phase later. The bias line
vbp1 is pulled to VDDA in power-down and has to discharge through one 50 nA leg. Both point at a start
that is slower than the budget of the plan (bias in about 30 us). The fix is not made yet. The candidates
are a stronger start of vbp1 and a CMFB preset nearer its running level. Both rows stand in the
pending list with these figures.
