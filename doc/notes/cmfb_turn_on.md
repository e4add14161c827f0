# CMFB control node above VDDA at turn-on

The level drive of each CMFB stepped from VSS to VDDA as soon as its pair turned on, while the
outputs were still at VDDA. The control node then sat at the refresh level plus the sense share of
VDDA/2, about 0.4 V above vbp2, before the outputs could fall. At ff_1p32V_70C it reached 1.62 V for
pair A and 1.60 V for pair B in the settling bench, so the refresh PMOS conducted backwards and bled
the control node, and the common mode at ready came out 44 mV off.

Fix: the inverter that drives C_R takes its pull-up current through one load unit (MR, gate at vbp2).
The drive then ramps in about 2 us, the time in which the drivers pull the outputs down, so the
control node rises only as far as the loads need to let the outputs go. Because the ramp current
and the driver current both follow the bias, the two stay in step over the corners. The highest
control node in the settling bench fell to 1.17 V at ff_1p32V_70C (1.32 V supply), 1.00 V at typical
and 0.83 V at ss_1p08V_0C. The wake-up bench prints the least headroom of both control nodes of both
modulators after the supplies are up as ctl_headroom_mv.
