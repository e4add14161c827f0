# DAC 2 select overlapped while y_d changed

The first phase generator gated the DAC 2 selects with the late phase-2 signal. y_d changes a few
gates after phase 2 ends, while that signal is still high, so both selects were briefly on and shorted
VREFP to VREFN through two switches. The DAC capacitor was already off the summing node, so no charge
reached the integrator, but the reference took a current spike every cycle.

Fix: the DAC 2 selects are gated by the early phase-2 signal, which falls with the summing switches
before y_d is loaded.
