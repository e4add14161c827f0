* Second-order switched-opamp delta-sigma modulator

.subckt modulator VDDA VDDD VSS INP INN VREFP VREFN IBIAS CLK PD RDY DOUT

* Instance order sets the order of the kit's mismatch draws, so the blocks that the model's
* block decks simulate come first, and those decks need no idle copy of the logic ahead of them.

* comparator, shared opamp and both integrators
xcmp outbp outbn strobe y done VDDA VDDD VSS comparator
xop sump sumn outap outan outbp outbn ena ena_b mza enb enb_b mzb vbp1 vbp2 VDDA VSS opamp_core
xi1 INP INN VREFP VREFN sump sumn outap outan p1 p1s enb p2 p1y p1yb eq1 vrst VSS integrator1
xi2 outap outan sump sumn outbp outbn VREFP VREFN p1 ena p2 p2s p2y p2yb enb eq2 vrst VDDA VSS integrator2

* bias, phases and y_d
xbias IBIAS en RDY vbp1 vbp2 vrst VDDA VSS bias
xpg CLK run rst done y strobe p1 p1s mza ena ena_b p1y p1yb p2 p2s mzb enb enb_b p2y p2yb eq1 eq2 DOUT VDDD VSS phasegen

* wake-up sequencer
xseq CLK PD en run rst RDY VDDD VSS sequencer

.ends modulator
