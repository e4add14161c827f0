* Drawn opamp_core for the loop and offset benches
* Its control nodes have no port, so the DC paths reach them by net name.

xop vinp vinn outap outan outbp outbn ena ena_b mza enb enb_b mzb vbp1 vbp2 vdda 0 opamp_core

* 1 GOhm from the outputs to each control node, shifted by vdda/2 - vbp2
.param ctl_a={1g*(2-phase)+1e15*(phase-1)} ctl_b={1g*(phase-1)+1e15*(2-phase)}
ecap cap outap vbp2 half 1
rcap cap xop.ctla {ctl_a}
ecan can outan vbp2 half 1
rcan can xop.ctla {ctl_a}
ecbp cbp outbp vbp2 half 1
rcbp cbp xop.ctlb {ctl_b}
ecbn cbn outbn vbp2 half 1
rcbn cbn xop.ctlb {ctl_b}

* 1 GOhm from each footer source to VSS, reached by the drawn core's net names. The off pair's
* source node has nothing but leakage to hold it: with nothing there, Newton found no operating
* point at ss_1p08V_0C, and with 10 GOhm none for the planted uncrossed-load core at that corner.
rsa xop.xamp_sa 0 1g
rsb xop.xamp_sb 0 1g
