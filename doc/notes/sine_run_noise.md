# The sine run compared a noiseless transient with a noisy model

## Failure

`make sine-run` on 0270d3f and on 0ab1b72 put the transistors 3.24 and 2.67 seed spreads above the
model's mean SNDR on a 2048-cycle sine at typical (74.57 dB against 69.90 dB on 0ab1b72), against
the project's line of 2.

## Cause

A transient carries no device noise, while every model record carries the kT/C and opamp noise of
the block benches (398.7 uV rms differential a cycle at the input of integrator 1 at typical, most
of it flicker carried as white noise). The two records differed by that noise, not by the loop:
the model with its noise set to zero gave 76.34 dB on 0ab1b72, 1.77 dB above the transistors, and
73.56 dB with the leaks and previous-bit terms fitted on the transistor states.

## Fix

`benches/model/run_sine.py` runs the block benches of the run's corner and sample before the
transient, and adds the model's per-cycle input noise of integrator 1 to the transistors' input: a
differential source with one Gaussian value a cycle from a fixed seed, stepped a quarter period
after each rising clock edge while integrator 1's input switches are open. The model's noise at
integrator 2 stays out, since first-order shaping keeps it far below the first integrator's in the
band. The run on 3435d3a gave 67.37 dB against the model's 69.90 dB (1.75 dB spread over 10
seeds), 1.44 spreads apart, which meets the line, and the run on 0765b7d, with the circuit of the
later sign-off, gave 70.36 dB against the same 69.90 dB, 0.27 spreads apart. The transistor record
holds one draw of the noise, so its SNDR scatters as one model seed does.

The revision 3435d3a named here was a try that did not land; git log does not hold it, and its
changes reached the history in later commits.
