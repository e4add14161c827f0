v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Opamp with two switchable output pairs} 0 -260 0 0 0.6 0.6 {}
C {ipin.sym} -300 0 0 0 {name=p1 lab=vinp}
C {ipin.sym} -300 30 0 0 {name=p2 lab=vinn}
C {opin.sym} -300 60 0 0 {name=p3 lab=outap}
C {opin.sym} -300 90 0 0 {name=p4 lab=outan}
C {opin.sym} -300 120 0 0 {name=p5 lab=outbp}
C {opin.sym} -300 150 0 0 {name=p6 lab=outbn}
C {ipin.sym} -300 180 0 0 {name=p7 lab=ctla}
C {ipin.sym} -300 210 0 0 {name=p8 lab=ctlb}
C {ipin.sym} -300 240 0 0 {name=p9 lab=ena}
C {ipin.sym} -300 270 0 0 {name=p10 lab=ena_b}
C {ipin.sym} -300 300 0 0 {name=p11 lab=mza}
C {ipin.sym} -300 330 0 0 {name=p12 lab=enb}
C {ipin.sym} -300 360 0 0 {name=p13 lab=enb_b}
C {ipin.sym} -300 390 0 0 {name=p14 lab=mzb}
C {ipin.sym} -300 420 0 0 {name=p15 lab=vbp1}
C {iopin.sym} -300 450 0 0 {name=p16 lab=vdda}
C {iopin.sym} -300 480 0 0 {name=p17 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 100 0 0 {name=MT[5:0] l=2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 70 0 1 {name=l1 lab=vdda}
C {lab_pin.sym} 80 100 0 0 {name=l2 lab=vbp1}
C {lab_pin.sym} 120 130 0 1 {name=l3 lab=tail}
C {lab_pin.sym} 120 100 0 1 {name=l4 lab=vdda}
T {six copies of the bias unit give 300 nA} 170 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 100 0 0 {name=M1 l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 640 70 0 1 {name=l5 lab=tail}
C {lab_pin.sym} 600 100 0 0 {name=l6 lab=vinp}
C {lab_pin.sym} 640 130 0 1 {name=l7 lab=o1p}
C {lab_pin.sym} 640 100 0 1 {name=l8 lab=vdda}
T {weak inversion, large area for 1/f} 690 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1140 100 0 0 {name=M2 l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1160 70 0 1 {name=l9 lab=tail}
C {lab_pin.sym} 1120 100 0 0 {name=l10 lab=vinn}
C {lab_pin.sym} 1160 130 0 1 {name=l11 lab=o1n}
C {lab_pin.sym} 1160 100 0 1 {name=l12 lab=vdda}
T {matched to M1} 1210 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1660 100 0 0 {name=M3 l=4u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1680 70 0 1 {name=l13 lab=o1p}
C {lab_pin.sym} 1640 100 0 0 {name=l14 lab=o1p}
C {lab_pin.sym} 1680 130 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 1680 100 0 1 {name=l16 lab=vss}
T {diode half of the load sets the output CM, area for mismatch} 1730 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 260 0 0 {name=M4 l=4u w=1.06u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 230 0 1 {name=l17 lab=o1p}
C {lab_pin.sym} 80 260 0 0 {name=l18 lab=o1n}
C {lab_pin.sym} 120 290 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 120 260 0 1 {name=l20 lab=vss}
T {cross half at 0.88 of the diode, drawn as two 0.53 um halves} 170 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 260 0 0 {name=M5 l=4u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 640 230 0 1 {name=l21 lab=o1n}
C {lab_pin.sym} 600 260 0 0 {name=l22 lab=o1n}
C {lab_pin.sym} 640 290 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 640 260 0 1 {name=l24 lab=vss}
T {matched to M3} 690 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1140 260 0 0 {name=M6 l=4u w=1.06u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1160 230 0 1 {name=l25 lab=o1n}
C {lab_pin.sym} 1120 260 0 0 {name=l26 lab=o1p}
C {lab_pin.sym} 1160 290 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 1160 260 0 1 {name=l28 lab=vss}
T {matched to M4} 1210 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1660 260 0 0 {name=MGA1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1680 230 0 1 {name=l29 lab=gap}
C {lab_pin.sym} 1640 260 0 0 {name=l30 lab=ena}
C {lab_pin.sym} 1680 290 0 1 {name=l31 lab=o1p}
C {lab_pin.sym} 1680 260 0 1 {name=l32 lab=vss}
T {connects driver A to o1p near ground} 1730 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 420 0 0 {name=MGA2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 390 0 1 {name=l33 lab=gan}
C {lab_pin.sym} 80 420 0 0 {name=l34 lab=ena}
C {lab_pin.sym} 120 450 0 1 {name=l35 lab=o1n}
C {lab_pin.sym} 120 420 0 1 {name=l36 lab=vss}
T {matched to MGA1} 170 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 420 0 0 {name=MHA1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 640 390 0 1 {name=l37 lab=gap}
C {lab_pin.sym} 600 420 0 0 {name=l38 lab=ena_b}
C {lab_pin.sym} 640 450 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 640 420 0 1 {name=l40 lab=vss}
T {holds the off driver at VSS} 690 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1140 420 0 0 {name=MHA2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1160 390 0 1 {name=l41 lab=gan}
C {lab_pin.sym} 1120 420 0 0 {name=l42 lab=ena_b}
C {lab_pin.sym} 1160 450 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 1160 420 0 1 {name=l44 lab=vss}
T {matched to MHA1} 1210 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1660 420 0 0 {name=MDA1 l=4u w=2.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1680 390 0 1 {name=l45 lab=outap}
C {lab_pin.sym} 1640 420 0 0 {name=l46 lab=gap}
C {lab_pin.sym} 1680 450 0 1 {name=l47 lab=sa}
C {lab_pin.sym} 1680 420 0 1 {name=l48 lab=vss}
T {mirrors the 1.2/4 um diode load at 2.6/4 um, same L} 1730 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 580 0 0 {name=MDA2 l=4u w=2.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 550 0 1 {name=l49 lab=outan}
C {lab_pin.sym} 80 580 0 0 {name=l50 lab=gan}
C {lab_pin.sym} 120 610 0 1 {name=l51 lab=sa}
C {lab_pin.sym} 120 580 0 1 {name=l52 lab=vss}
T {matched to MDA1} 170 620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 580 0 0 {name=MLA1[4:0] l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 640 550 0 1 {name=l53 lab=vdda}
C {lab_pin.sym} 600 580 0 0 {name=l54 lab=ctla}
C {lab_pin.sym} 640 610 0 1 {name=l55 lab=outap}
C {lab_pin.sym} 640 580 0 1 {name=l56 lab=vdda}
T {five units of the vbp2 replica, small gate area on ctla} 690 620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1140 580 0 0 {name=MLA2[4:0] l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1160 550 0 1 {name=l57 lab=vdda}
C {lab_pin.sym} 1120 580 0 0 {name=l58 lab=ctla}
C {lab_pin.sym} 1160 610 0 1 {name=l59 lab=outan}
C {lab_pin.sym} 1160 580 0 1 {name=l60 lab=vdda}
T {matched to MLA1} 1210 620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1660 580 0 0 {name=MZA1 l=16u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1680 550 0 1 {name=l61 lab=o1p}
C {lab_pin.sym} 1640 580 0 0 {name=l62 lab=mza}
C {lab_pin.sym} 1680 610 0 1 {name=l63 lab=zap}
C {lab_pin.sym} 1680 580 0 1 {name=l64 lab=vss}
T {nulling resistor about 1/gm2 and series switch} 1730 620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 740 0 0 {name=MZA2 l=16u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 710 0 1 {name=l65 lab=o1n}
C {lab_pin.sym} 80 740 0 0 {name=l66 lab=mza}
C {lab_pin.sym} 120 770 0 1 {name=l67 lab=zan}
C {lab_pin.sym} 120 740 0 1 {name=l68 lab=vss}
T {matched to MZA1} 170 780 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 620 740 0 0 {name=CMA1[5:0] model=cap_cmim w=6.4e-6 l=6.4e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 620 710 0 0 {name=l69 lab=zap}
C {lab_pin.sym} 620 770 0 0 {name=l70 lab=outap}
T {0.375 pF Miller capacitor for integrator 1 and C_S2} 690 780 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1140 740 0 0 {name=CMA2[5:0] model=cap_cmim w=6.4e-6 l=6.4e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1140 710 0 0 {name=l71 lab=zan}
C {lab_pin.sym} 1140 770 0 0 {name=l72 lab=outan}
T {matched to CMA1} 1210 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1660 740 0 0 {name=MGB1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1680 710 0 1 {name=l73 lab=gbp}
C {lab_pin.sym} 1640 740 0 0 {name=l74 lab=enb}
C {lab_pin.sym} 1680 770 0 1 {name=l75 lab=o1p}
C {lab_pin.sym} 1680 740 0 1 {name=l76 lab=vss}
T {connects driver B to o1p near ground} 1730 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 900 0 0 {name=MGB2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 870 0 1 {name=l77 lab=gbn}
C {lab_pin.sym} 80 900 0 0 {name=l78 lab=enb}
C {lab_pin.sym} 120 930 0 1 {name=l79 lab=o1n}
C {lab_pin.sym} 120 900 0 1 {name=l80 lab=vss}
T {matched to MGB1} 170 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 900 0 0 {name=MHB1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 640 870 0 1 {name=l81 lab=gbp}
C {lab_pin.sym} 600 900 0 0 {name=l82 lab=enb_b}
C {lab_pin.sym} 640 930 0 1 {name=l83 lab=vss}
C {lab_pin.sym} 640 900 0 1 {name=l84 lab=vss}
T {holds the off driver at VSS} 690 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1140 900 0 0 {name=MHB2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1160 870 0 1 {name=l85 lab=gbn}
C {lab_pin.sym} 1120 900 0 0 {name=l86 lab=enb_b}
C {lab_pin.sym} 1160 930 0 1 {name=l87 lab=vss}
C {lab_pin.sym} 1160 900 0 1 {name=l88 lab=vss}
T {matched to MHB1} 1210 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1660 900 0 0 {name=MDB1 l=4u w=2.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1680 870 0 1 {name=l89 lab=outbp}
C {lab_pin.sym} 1640 900 0 0 {name=l90 lab=gbp}
C {lab_pin.sym} 1680 930 0 1 {name=l91 lab=sb}
C {lab_pin.sym} 1680 900 0 1 {name=l92 lab=vss}
T {same as pair A} 1730 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 1060 0 0 {name=MDB2 l=4u w=2.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 1030 0 1 {name=l93 lab=outbn}
C {lab_pin.sym} 80 1060 0 0 {name=l94 lab=gbn}
C {lab_pin.sym} 120 1090 0 1 {name=l95 lab=sb}
C {lab_pin.sym} 120 1060 0 1 {name=l96 lab=vss}
T {matched to MDB1} 170 1100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 1060 0 0 {name=MLB1[4:0] l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 640 1030 0 1 {name=l97 lab=vdda}
C {lab_pin.sym} 600 1060 0 0 {name=l98 lab=ctlb}
C {lab_pin.sym} 640 1090 0 1 {name=l99 lab=outbp}
C {lab_pin.sym} 640 1060 0 1 {name=l100 lab=vdda}
T {same as pair A} 690 1100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1140 1060 0 0 {name=MLB2[4:0] l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1160 1030 0 1 {name=l101 lab=vdda}
C {lab_pin.sym} 1120 1060 0 0 {name=l102 lab=ctlb}
C {lab_pin.sym} 1160 1090 0 1 {name=l103 lab=outbn}
C {lab_pin.sym} 1160 1060 0 1 {name=l104 lab=vdda}
T {matched to MLB1} 1210 1100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1660 1060 0 0 {name=MZB1 l=16u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1680 1030 0 1 {name=l105 lab=o1p}
C {lab_pin.sym} 1640 1060 0 0 {name=l106 lab=mzb}
C {lab_pin.sym} 1680 1090 0 1 {name=l107 lab=zbp}
C {lab_pin.sym} 1680 1060 0 1 {name=l108 lab=vss}
T {same as pair A} 1730 1100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 1220 0 0 {name=MZB2 l=16u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 1190 0 1 {name=l109 lab=o1n}
C {lab_pin.sym} 80 1220 0 0 {name=l110 lab=mzb}
C {lab_pin.sym} 120 1250 0 1 {name=l111 lab=zbn}
C {lab_pin.sym} 120 1220 0 1 {name=l112 lab=vss}
T {matched to MZB1} 170 1260 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 620 1220 0 0 {name=CMB1[3:0] model=cap_cmim w=6.4e-6 l=6.4e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 620 1190 0 0 {name=l113 lab=zbp}
C {lab_pin.sym} 620 1250 0 0 {name=l114 lab=outbp}
T {0.25 pF, integrator 2 is the lighter load} 690 1260 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1140 1220 0 0 {name=CMB2[3:0] model=cap_cmim w=6.4e-6 l=6.4e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1140 1190 0 0 {name=l115 lab=zbn}
C {lab_pin.sym} 1140 1250 0 0 {name=l116 lab=outbn}
T {matched to CMB1} 1210 1260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 1540 0 0 {name=MZA3 l=8u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 1510 0 1 {name=l125 lab=zap}
C {lab_pin.sym} 80 1540 0 0 {name=l126 lab=ena_b}
C {lab_pin.sym} 120 1570 0 1 {name=l127 lab=zap}
C {lab_pin.sym} 120 1540 0 1 {name=l128 lab=vss}
T {half-size dummy of MZA1 on the plate, so the plate gets back the channel charge that MZA1 leaves when it opens} 170 1580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 1540 0 0 {name=MZA4 l=8u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 640 1510 0 1 {name=l129 lab=zan}
C {lab_pin.sym} 600 1540 0 0 {name=l130 lab=ena_b}
C {lab_pin.sym} 640 1570 0 1 {name=l131 lab=zan}
C {lab_pin.sym} 640 1540 0 1 {name=l132 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1140 1540 0 0 {name=MZB3 l=8u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1160 1510 0 1 {name=l133 lab=zbp}
C {lab_pin.sym} 1120 1540 0 0 {name=l134 lab=enb_b}
C {lab_pin.sym} 1160 1570 0 1 {name=l135 lab=zbp}
C {lab_pin.sym} 1160 1540 0 1 {name=l136 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1660 1540 0 0 {name=MZB4 l=8u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1680 1510 0 1 {name=l137 lab=zbn}
C {lab_pin.sym} 1640 1540 0 0 {name=l138 lab=enb_b}
C {lab_pin.sym} 1680 1570 0 1 {name=l139 lab=zbn}
C {lab_pin.sym} 1680 1540 0 1 {name=l140 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2180 420 0 0 {name=MFA l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2200 390 0 1 {name=l141 lab=sa}
C {lab_pin.sym} 2160 420 0 0 {name=l142 lab=ena}
C {lab_pin.sym} 2200 450 0 1 {name=l143 lab=vss}
C {lab_pin.sym} 2200 420 0 1 {name=l144 lab=vss}
T {footer of pair A, open in power-down. Under 1 mV at the 2.4 uA driver peak, and minimum L because it leaks less than a long one} 2250 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2180 900 0 0 {name=MFB l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2200 870 0 1 {name=l145 lab=sb}
C {lab_pin.sym} 2160 900 0 0 {name=l146 lab=enb}
C {lab_pin.sym} 2200 930 0 1 {name=l147 lab=vss}
C {lab_pin.sym} 2200 900 0 1 {name=l148 lab=vss}
T {same as pair A} 2250 940 0 0 0.2 0.2 {}
