Sine run against the model
==========================

The real-number model sets the peak SNDR of the sign-off, and the sign-off holds it against the transistors only on the sinc2 mean of a DC level. This run compares the two on a sine. The whole modulator converts a sine of -4.5 dBFS at 93.75 Hz at tt_1p20V_27C, and the model converts the same input for the same number of cycles with the parameters of the block benches of the same corner, once for each of 10 noise seeds. Both records go through one estimator, and the spread of the model's seeds is the resolution of the comparison.

A transient carries no device noise, while the model's records carry the kT/C and opamp noise of the block benches. So the block benches run first, and the model's noise at the input of integrator 1 (398.7 uV rms differential a cycle in this run) goes into the transistor run as a source in series with the input: one Gaussian value a cycle from a fixed seed, stepped a quarter period after each rising clock edge, while integrator 1's input switches are open. The model's noise at integrator 2 stays out of the transient; first-order shaping keeps it far below the first integrator's in the band. The model also converts the same sine once with its noise set to zero, which shows the deterministic part alone (quantization, leaks, settling and the fitted terms).

A windowed FFT leaves too few bins in 250 Hz at this length, so the estimator projects each record on the discrete prolate spheroidal sequences of the band (all but the top eight of its 2NW), fits DC and the tone by least squares within that projection, and takes the rest as noise. On white noise it reads the SNDR without bias with a scatter of about 1.3 dB at 2048 cycles. The shaped quantization noise of the loop widens that scatter, which the model's seeds show.

The charge equations of both integrators are fitted on the transistor states, each sampled 20 ns before its pair turns off:

.. code-block:: text

   v1[n] = a1 v1[n-1] + b1 x[n] + c1 y[n] + e1 y[n-1] + d1
   v2[n] = a2 v2[n-1] + b2 v1[n] + c2 y[n] + e2 y[n-1] + d2

with y = +-1 the bit of the cycle and x the differential input held at its start. The leak of an integrator is 1 - a and e is the term on the previous bit. The model's leak follows from the gain and settling of the block benches. The fitted leaks and previous-bit terms are then put into the model (its EXTRA_LEAK and MEMORY parameters), and the change of its SNDR on 65536-cycle records at the same level, averaged over 4 seeds, says whether the difference matters.

You start the full run with ``make sine-run`` (2048 cycles unless ``SINE_CYCLES`` says otherwise), which rewrites this page (``SINE_DOC`` names another). A short count such as ``SINE_CYCLES=64`` proves the bench, the fit and the model runs in minutes, but resolves no noise in the band, so its page holds the fit alone and the target ends with an error.

This run took 3.5 s of CPU for each simulated cycle, so 2048 cycles take about 2.0 hours of one core.

Results
-------

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - Conversion cycles after ready
     - 2048
   * - SNDR, transistors
     - 70.36 dB
   * - SNDR, model, mean of 10 seeds
     - 69.90 dB
   * - SNDR, model, lowest to highest seed
     - 67.29 to 73.32 dB
   * - SNDR, model, standard deviation over the seeds
     - 1.75 dB
   * - Transistors less model mean
     - +0.47 dB
   * - The same, in standard deviations of the model (at most 2)
     - 0.27
   * - SNDR, model with the fitted terms, mean of the seeds
     - 69.52 dB
   * - SNDR, model without device noise
     - 76.34 dB
   * - SNDR, model without device noise, with the fitted terms
     - 73.56 dB

Charge equations
----------------

.. list-table::
   :header-rows: 1

   * - Term
     - Fitted on the transistors
     - Model
   * - Leak per cycle, integrator 1
     - 1.217e-03
     - 9.629e-04
   * - Leak per cycle, integrator 2
     - 4.563e-03
     - 1.924e-03
   * - Input coefficient b1
     - 0.4984
     - 0.5 times the gain factor
   * - DAC step c1
     - -249.23 mV
     - -250.00 mV
   * - Previous-bit term e1
     - 35.6 uV
     - 0
   * - Offset d1
     - 40.3 uV
     - 0
   * - Coefficient of v1 in v2, b2
     - 0.4982
     - 0.5 times the gain factor
   * - DAC step c2
     - -124.22 mV
     - -125.00 mV
   * - Previous-bit term e2
     - 43.0 uV
     - 0
   * - Offset d2
     - -120.5 uV
     - 0
   * - Residual of the fit, integrator 1 / 2
     - 17.8 / 29.7 uV
     - 
   * - Decisions that follow the sign of v2
     - 100.00 %
     - 100 %

The model's figures come from gains of 54.28 and 54.28 dB and settling residuals of 2.66e-24 and 5.65e-33. With the fitted terms carried into the model (extra leaks 2.54e-04 and 2.64e-03, previous-bit terms 35.7 and 43.3 uV), its SNDR on long records moves from 68.51 to 68.42 dB (-0.08 dB).

Run
---

.. list-table::

   * - CPU time of ngspice
     - 7142 s
   * - Finished
     - 2026-12-25 05:08 UTC
   * - Revision
     - 0765b7d74d43
   * - Circuit
     - opamp_core extracted, rest schematic
   * - Run folder
     - ``build/signoff/h_model_sine``

The page was written by ``make sine-run SINE_CYCLES=2048``.
