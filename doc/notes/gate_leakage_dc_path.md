# Gate leakage lifted the summing nodes in the loop bench

The first loop-gain bench gave each summing node a 5 GOhm DC path with the VDDA/2 level shift. The
operating point came out with both summing nodes near 0.43 V and 190 to 250 mV between the outputs,
so the margin was read at a bias that the switched circuit never sees.

Cause: the input pair (4 um by 2 um each) leaks about 0.4 nA through its gate oxide at the operating
point. Any resistor slow enough for the loop drops hundreds of millivolts at that current.

Fix: the DC path is a 1 kH inductor in series with 1 MOhm. It is closed at DC and open near the
crossover (over 1000 times the loop's time constant). In the switched circuit the same leakage puts
about 9 fC into each summing node per phase, mostly common mode.
