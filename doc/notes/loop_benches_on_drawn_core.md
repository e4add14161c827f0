# Loop benches stopped once the core was drawn

With opamp_core's layout key in the modulator configuration, the first sign-off run stopped every
loop-gain, common-mode and offset run with "unknown subckt ... opamp". The shared bench network
instantiated the opamp and the two CMFBs as separate cells, so that it could give the control nodes
their DC paths and break the common-mode loop between each CMFB and its load gates. The extracted
core is one flat cell with neither of them.

Fix: the loop-gain and offset benches instantiate opamp_core itself and reach its control nodes by
net name (xop.ctla, xop.ctlb) for the 1 GOhm DC paths. The common-mode bench still needs the break,
which the drawn core has no net for, so it includes the opamp and CMFB schematic netlists and says so
in its header. Its rows are therefore schematic figures, which the README marks.
