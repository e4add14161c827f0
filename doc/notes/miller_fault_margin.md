# The planted Miller fault did not fail the phase margin

With 0.375 pF for pair A and 0.1875 pF for pair B and a 10 um nulling device, leaving pair B's Miller
switch closed took the phase margin of pair A only from 63 to 59 degrees at ff_1p32V_70C, so the fault
that the review asks for would not be caught.

Cause: the nulling device is several hundred kOhm at the crossover, so it limits what the off pair's
capacitor can load onto the first-stage output, however large that capacitor is.

Fix: both Miller capacitors are 0.25 pF with an 11 um nulling device. Pair A then has 59 degrees at
ff_1p32V_70C and 65 degrees at typical, and the fault gives 52 degrees at the fast corner.
