* Opamp and CMFBs as separate schematic cells for the common-mode bench
* The deck includes the opamp and cmfb netlists.

xamp vinp vinn outap outan outbp outbn ctla ctlb ena ena_b mza enb enb_b mzb vbp1 vdda 0 opamp
xcma outap outan ctla_f ena ena_b vbp2 vdda 0 cmfb
xcmb outbp outbn ctlb_f enb enb_b vbp2 vdda 0 cmfb

* common-mode loop break between each CMFB and the load gates of the pair that is on
vbka ctla ctla_f dc 0 ac {2-phase}
vbkb ctlb ctlb_f dc 0 ac {phase-1}

* 1 GOhm from the outputs to each control node, shifted by vdda/2 - vbp2
.param ctl_a={1g*(2-phase)+1e15*(phase-1)} ctl_b={1g*(phase-1)+1e15*(2-phase)}
ecap cap outap vbp2 half 1
rcap cap ctla_f {ctl_a}
ecan can outan vbp2 half 1
rcan can ctla_f {ctl_a}
ecbp cbp outbp vbp2 half 1
rcbp cbp ctlb_f {ctl_b}
ecbn cbn outbn vbp2 half 1
rcbn cbn ctlb_f {ctl_b}
