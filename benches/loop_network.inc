* Shared network of the loop, common-mode and offset benches
* The deck adds the opamp: loop_core.inc (the drawn core) or loop_split.inc.
* The parameter phase (1 or 2) sets which pair is on.
* supplies and bias
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vhalf half 0 {vdd/2}
vib ibn 0 {vdd}
iib ibn ibias 50n
rib ibn ibias 1g
ven en 0 {vddd}
xbias ibias en en vbp1 vbp2 vrst vdda 0 bias

* references and input, held in the sampling state
vrp refp 0 0.5
vrn refn 0 0
vip inp 0 0.25
vin inn 0 0.25

* phase levels: pair A on in phase 1, pair B on in phase 2
.param on1={vddd*(2-phase)} on2={vddd*(phase-1)}
vphase phase_level 0 {phase}
vp1 p1 0 {on1}
vena ena 0 {on1}
vena_b ena_b 0 {on2}
vmza mza 0 {on1}
vp1y p1y 0 {on1}
vp1yb p1yb 0 0
vp2 p2 0 {on2}
venb enb 0 {on2}
venb_b enb_b 0 {on1}
vmzb mzb 0 {on2}
vp2y p2y 0 {on2}
vp2yb p2yb 0 0
veq eq 0 0
vstrobe strobe 0 0

* integrators and comparator as loads
xi1 inp inn refp refn sump sumn outap outan p1 p1 enb p2 p1y p1yb eq vrst 0 integrator1
xi2 outap outan sump sumn outbp outbn refp refn p1 ena p2 p2 p2y p2yb enb eq vrst vdda 0 integrator2
xcmp outbp outbn strobe y done vdda vddd 0 comparator

* loop break at the opamp inputs
vtp vinp sump dc 0 ac 0.5
vtn vinn sumn dc 0 ac -0.5

* DC paths of the bench: 1 kH and 1 MOhm with the vdda/2 level shift of the
* integrating caps, because the input pair's gate current would lift the
* summing nodes through any resistor slow enough. The opamp include adds
* 1 GOhm from the outputs to each control node. Both are over 1000 times
* slower than the loop. The off pair's paths are opened with 1e15 Ohm.
.param path_a={1meg*(2-phase)+1e15*(phase-1)} path_b={1meg*(phase-1)+1e15*(2-phase)}
vlap outap fap {vdd/2}
lfap fap gap 1k
rfap gap sumn {path_a}
vlan outan fan {vdd/2}
lfan fan gan 1k
rfan gan sump {path_a}
vlbp outbp fbp {vdd/2}
lfbp fbp gbp 1k
rfbp gbp sumn {path_b}
vlbn outbn fbn {vdd/2}
lfbn fbn gbn 1k
rfbn gbn sump {path_b}
