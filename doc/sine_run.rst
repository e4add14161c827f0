Sine run against the model
==========================

The real-number model sets the peak SNDR of the sign-off, and the sign-off holds it against the transistors only on the sinc2 mean of a DC level. This run compares the two on a sine. The whole modulator converts a sine of -4.5 dBFS at 93.75 Hz at tt_1p20V_27C, and the model converts the same input for the same number of cycles with the parameters of the block benches of the same corner, once for each of 10 noise seeds. Both records go through one estimator, and the spread of the model's seeds is the resolution of the comparison.

A windowed FFT leaves too few bins in 250 Hz at this length, so the estimator projects each record on the discrete prolate spheroidal sequences of the band (all but the top eight of its 2NW), fits DC and the tone by least squares within that projection, and takes the rest as noise. On white noise it reads the SNDR without bias with a scatter of about 1.3 dB at 2048 cycles. The shaped quantization noise of the loop widens that scatter, which the model's seeds show.

The charge equations of both integrators are fitted on the transistor states, each sampled 20 ns before its pair turns off:

.. code-block:: text

   v1[n] = a1 v1[n-1] + b1 x[n] + c1 y[n] + e1 y[n-1] + d1
   v2[n] = a2 v2[n-1] + b2 v1[n] + c2 y[n] + e2 y[n-1] + d2

with y = +-1 the bit of the cycle and x the differential input held at its start. The leak of an integrator is 1 - a and e is the term on the previous bit. The model's leak follows from the gain and settling of the block benches. The fitted leaks and previous-bit terms are then put into the model (its EXTRA_LEAK and MEMORY parameters), and the change of its SNDR on 65536-cycle records at the same level, averaged over 4 seeds, says whether the difference matters.

You start the full run with ``make sine-run`` (2048 cycles unless ``SINE_CYCLES`` says otherwise), which rewrites this page (``SINE_DOC`` names another). A short count such as ``SINE_CYCLES=64`` proves the bench, the fit and the model runs in minutes, but resolves no noise in the band, so its page holds the fit alone and the target ends with an error.

This run took 5.0 s of CPU for each simulated cycle, so 2048 cycles take about 2.9 hours of one core.

Results
-------

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - Conversion cycles after ready
     - 2048
   * - SNDR, transistors
     - 74.15 dB
   * - SNDR, model, mean of 10 seeds
     - 69.78 dB
   * - SNDR, model, lowest to highest seed
     - 67.55 to 72.13 dB
   * - SNDR, model, standard deviation over the seeds
     - 1.35 dB
   * - Transistors less model mean
     - +4.37 dB
   * - The same, in standard deviations of the model (at most 2)
     - 3.24
   * - SNDR, model with the fitted terms, mean of the seeds
     - 68.67 dB

Charge equations
----------------

.. list-table::
   :header-rows: 1

   * - Term
     - Fitted on the transistors
     - Model
   * - Leak per cycle, integrator 1
     - 1.500e-03
     - 1.006e-03
   * - Leak per cycle, integrator 2
     - 5.342e-03
     - 2.010e-03
   * - Input coefficient b1
     - 0.4983
     - 0.5 times the gain factor
   * - DAC step c1
     - -249.19 mV
     - -250.00 mV
   * - Previous-bit term e1
     - 36.4 uV
     - 0
   * - Offset d1
     - 42.3 uV
     - 0
   * - Coefficient of v1 in v2, b2
     - 0.4981
     - 0.5 times the gain factor
   * - DAC step c2
     - -124.21 mV
     - -125.00 mV
   * - Previous-bit term e2
     - 72.0 uV
     - 0
   * - Offset d2
     - -221.6 uV
     - 0
   * - Residual of the fit, integrator 1 / 2
     - 19.2 / 34.8 uV
     - 
   * - Decisions that follow the sign of v2
     - 100.00 %
     - 100 %

The model's figures come from gains of 53.90 and 53.90 dB and settling residuals of 2.96e-25 and 3.51e-40. With the fitted terms carried into the model (extra leaks 4.94e-04 and 3.34e-03, previous-bit terms 36.5 and 72.4 uV), its SNDR on long records moves from 68.10 to 68.37 dB (+0.27 dB).

Run
---

.. list-table::

   * - CPU time of ngspice
     - 10328 s
   * - Finished
     - 2026-12-23 19:33 UTC
   * - Revision
     - 0270d3f5a0e6
   * - Circuit
     - opamp_core extracted, rest schematic
   * - Run folder
     - ``build/signoff/h_model_sine``

The page was written by ``make sine-run SINE_CYCLES=2048``.
