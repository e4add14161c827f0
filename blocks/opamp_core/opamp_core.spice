* Shared opamp with the CMFB of each output pair

.subckt opamp_core vinp vinn outap outan outbp outbn ena ena_b mza enb enb_b mzb vbp1 vbp2 vdda vss

* amplifier
xamp vinp vinn outap outan outbp outbn ctla ctlb ena ena_b mza enb enb_b mzb vbp1 vdda vss opamp

* common mode of each pair
xcma outap outan ctla ena ena_b vbp2 vdda vss cmfb
xcmb outbp outbn ctlb enb enb_b vbp2 vdda vss cmfb

.ends opamp_core
