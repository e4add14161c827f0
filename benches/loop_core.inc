* Drawn opamp_core for the loop and offset benches
* Its control nodes have no port, so the DC paths reach them by net name.

xop vinp vinn outap outan outbp outbn ena ena_b mza enb enb_b mzb vbp1 vbp2 vdda 0 opamp_core

* 1 GOhm from the outputs to each control node
vcap outap cap 0
rcap cap xop.ctla 1g
vcan outan can 0
rcan can xop.ctla 1g
vcbp outbp cbp 0
rcbp cbp xop.ctlb 1e15
vcbn outbn cbn 0
rcbn cbn xop.ctlb 1e15
