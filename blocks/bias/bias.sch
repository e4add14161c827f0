v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Bias mirrors with power-down} 0 -260 0 0 0.6 0.6 {}
C {ipin.sym} -300 0 0 0 {name=p1 lab=ibias}
C {ipin.sym} -300 30 0 0 {name=p2 lab=en}
C {ipin.sym} -300 60 0 0 {name=p3 lab=rdy}
C {opin.sym} -300 90 0 0 {name=p4 lab=vbp1}
C {opin.sym} -300 120 0 0 {name=p5 lab=vbp2}
C {opin.sym} -300 150 0 0 {name=p6 lab=vrst}
C {iopin.sym} -300 180 0 0 {name=p7 lab=vdda}
C {iopin.sym} -300 210 0 0 {name=p8 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 100 0 0 {name=MI1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 70 0 1 {name=l1 lab=vdda}
C {lab_pin.sym} 80 100 0 0 {name=l2 lab=en}
C {lab_pin.sym} 120 130 0 1 {name=l3 lab=en_b}
C {lab_pin.sym} 120 100 0 1 {name=l4 lab=vdda}
T {local inverter for the pull-downs} 170 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 100 0 0 {name=MI2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 640 70 0 1 {name=l5 lab=en_b}
C {lab_pin.sym} 600 100 0 0 {name=l6 lab=en}
C {lab_pin.sym} 640 130 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 640 100 0 1 {name=l8 lab=vss}
T {local inverter for the pull-downs} 690 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1140 100 0 0 {name=M0 l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1160 70 0 1 {name=l9 lab=ibias}
C {lab_pin.sym} 1120 100 0 0 {name=l10 lab=ibias}
C {lab_pin.sym} 1160 130 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 1160 100 0 1 {name=l12 lab=vss}
T {reference diode for 50 nA from the pin} 1210 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1660 100 0 0 {name=M1 l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1680 70 0 1 {name=l13 lab=vbp1}
C {lab_pin.sym} 1640 100 0 0 {name=l14 lab=ibias}
C {lab_pin.sym} 1680 130 0 1 {name=l15 lab=s1}
C {lab_pin.sym} 1680 100 0 1 {name=l16 lab=vss}
T {1:1 leg, 50 nA} 1730 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 260 0 0 {name=MS1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 230 0 1 {name=l17 lab=s1}
C {lab_pin.sym} 80 260 0 0 {name=l18 lab=en}
C {lab_pin.sym} 120 290 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 120 260 0 1 {name=l20 lab=vss}
T {opens the leg in power-down} 170 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 260 0 0 {name=MP1 l=2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 640 230 0 1 {name=l21 lab=vdda}
C {lab_pin.sym} 600 260 0 0 {name=l22 lab=vbp1}
C {lab_pin.sym} 640 290 0 1 {name=l23 lab=vbp1}
C {lab_pin.sym} 640 260 0 1 {name=l24 lab=vdda}
T {unit of the 300 nA tail} 690 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1140 260 0 0 {name=MU1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1160 230 0 1 {name=l25 lab=vdda}
C {lab_pin.sym} 1120 260 0 0 {name=l26 lab=en}
C {lab_pin.sym} 1160 290 0 1 {name=l27 lab=vbp1}
C {lab_pin.sym} 1160 260 0 1 {name=l28 lab=vdda}
T {turns the tail off in power-down} 1210 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1660 260 0 0 {name=M2 l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1680 230 0 1 {name=l29 lab=vbp2}
C {lab_pin.sym} 1640 260 0 0 {name=l30 lab=ibias}
C {lab_pin.sym} 1680 290 0 1 {name=l31 lab=s2}
C {lab_pin.sym} 1680 260 0 1 {name=l32 lab=vss}
T {1:1 leg, 50 nA} 1730 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 420 0 0 {name=MS2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 390 0 1 {name=l33 lab=s2}
C {lab_pin.sym} 80 420 0 0 {name=l34 lab=en}
C {lab_pin.sym} 120 450 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 120 420 0 1 {name=l36 lab=vss}
T {opens the leg in power-down} 170 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 420 0 0 {name=MP2 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 640 390 0 1 {name=l37 lab=sr}
C {lab_pin.sym} 600 420 0 0 {name=l38 lab=vbp2}
C {lab_pin.sym} 640 450 0 1 {name=l39 lab=vbp2}
C {lab_pin.sym} 640 420 0 1 {name=l40 lab=vdda}
T {replica unit of the output-pair loads} 690 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1140 420 0 0 {name=MS3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1160 390 0 1 {name=l41 lab=vdda}
C {lab_pin.sym} 1120 420 0 0 {name=l42 lab=en_b}
C {lab_pin.sym} 1160 450 0 1 {name=l43 lab=sr}
C {lab_pin.sym} 1160 420 0 1 {name=l44 lab=vdda}
T {opens the replica in power-down} 1210 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1660 420 0 0 {name=MD2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1680 390 0 1 {name=l45 lab=vbp2}
C {lab_pin.sym} 1640 420 0 0 {name=l46 lab=en_b}
C {lab_pin.sym} 1680 450 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 1680 420 0 1 {name=l48 lab=vss}
T {pulls vbp2 low so idle outputs sit at vdda} 1730 460 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 100 580 0 0 {name=CW1 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 100 550 0 0 {name=l49 lab=ibias}
C {lab_pin.sym} 100 610 0 0 {name=l50 lab=vss}
T {pin wiring} 170 620 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 620 580 0 0 {name=CW2 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 620 550 0 0 {name=l51 lab=vbp1}
C {lab_pin.sym} 620 610 0 0 {name=l52 lab=vss}
T {line to the tail} 690 620 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1140 580 0 0 {name=CW3 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1140 550 0 0 {name=l53 lab=vbp2}
C {lab_pin.sym} 1140 610 0 0 {name=l54 lab=vss}
T {line to both CMFBs} 1210 620 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1660 580 0 0 {name=CD[3:0] model=cap_cmim w=6.4e-6 l=6.4e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1660 550 0 0 {name=l55 lab=vbp1}
C {lab_pin.sym} 1660 610 0 0 {name=l56 lab=vdda}
T {holds the tail gate against the clock kick} 1730 620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 740 0 0 {name=MR1 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 770 0 1 {name=l57 lab=ra}
C {lab_pin.sym} 80 740 0 0 {name=l58 lab=en_b}
C {lab_pin.sym} 120 710 0 1 {name=l59 lab=vdda}
C {lab_pin.sym} 120 740 0 1 {name=l60 lab=vdda}
T {reset level on while enabled, long for low leakage in power-down} 170 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 740 0 0 {name=MR2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 640 770 0 1 {name=l61 lab=rb}
C {lab_pin.sym} 600 740 0 0 {name=l62 lab=rdy}
C {lab_pin.sym} 640 710 0 1 {name=l63 lab=ra}
C {lab_pin.sym} 640 740 0 1 {name=l64 lab=vdda}
T {and off once ready} 690 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1140 740 0 0 {name=MR3 l=4u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1160 770 0 1 {name=l65 lab=vrst}
C {lab_pin.sym} 1120 740 0 0 {name=l66 lab=vrst}
C {lab_pin.sym} 1160 710 0 1 {name=l67 lab=rb}
C {lab_pin.sym} 1160 740 0 1 {name=l68 lab=vdda}
T {upper half of the vdda/2 divider} 1210 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1660 740 0 0 {name=MR4 l=4u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1680 770 0 1 {name=l69 lab=vss}
C {lab_pin.sym} 1640 740 0 0 {name=l70 lab=vss}
C {lab_pin.sym} 1680 710 0 1 {name=l71 lab=vrst}
C {lab_pin.sym} 1680 740 0 1 {name=l72 lab=vrst}
T {half width, so the level sits just above vdda/2} 1730 780 0 0 0.2 0.2 {}
