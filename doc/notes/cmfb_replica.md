# Output common mode missed VDDA/2 with a narrow replica

The first CMFB refresh level came from a 0.3 um by 0.5 um PMOS diode at 50 nA, against loads of
1.5 um by 0.5 um. The narrow device's threshold differs, so the load gate at balance sat about 0.2 V
from the refresh level and the common mode moved well away from VDDA/2.

Fix: the replica is one 0.5 um by 0.5 um unit and each load is five copies of the same unit. The gap
left is set by the mirror ratios and the different drain voltages, and the level capacitor turns it into
a common-mode error of the gap divided by the sense ratio.
