# Gate leakage lifted the summing nodes in the loop bench

The first loop-gain bench gave each summing node a 5 GOhm DC path with the VDDA/2 level shift. The
operating point came out with both summing nodes near 0.43 V and 190 to 250 mV between the outputs,
so the margin was read at a bias that the switched circuit never sees.

Cause: the gate current of the input pair. A DC deck of one 4 um by 2 um input device with its gate at
0 V, its source at 0.65 V and its drain at 0.25 V gives 22 pA at tt_1p20V_27C and 82 pA at
ff_1p32V_70C. An earlier version of this note gave 0.4 nA, which was not measured on the device and
was wrong by a factor of five to twenty. Through 5 GOhm, 82 pA is still 0.4 V, so any resistor slow
enough for the loop drops hundreds of millivolts.

Fix: the DC path is a 1 kH inductor in series with 1 MOhm. It is closed at DC and open near the
crossover (over 1000 times the loop's time constant). In the switched circuit the same current puts
about 1.3 fC into each summing node per phase at ff_1p32V_70C, mostly common mode, which is small
against the charge that the off switches leaked before the T-switches (see the note on settling at the
fast corner).
