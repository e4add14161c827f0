* Opamp and CMFBs as separate schematic cells for the common-mode bench
* The deck includes the opamp and cmfb netlists.

xamp vinp vinn outap outan outbp outbn ctla ctlb ena ena_b mza enb enb_b mzb vbp1 vdda 0 opamp
xcma outap outan ctla_f ena ena_b vbp2 vdda 0 cmfb
xcmb outbp outbn ctlb_f enb enb_b vbp2 vdda 0 cmfb

* common-mode loop break between each CMFB and its load gates
vbka ctla ctla_f dc 0 ac 0
vbkb ctlb ctlb_f dc 0 ac 0

* 1 GOhm from the outputs to each control node
vcap outap cap 0
rcap cap ctla_f 1g
vcan outan can 0
rcan can ctla_f 1g
vcbp outbp cbp 0
rcbp cbp ctlb_f 1e15
vcbn outbn cbn 0
rcbn cbn ctlb_f 1e15
