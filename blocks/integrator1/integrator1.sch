v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Integrator 1 with its input and DAC 1} 0 -260 0 0 0.6 0.6 {}
C {ipin.sym} -300 0 0 0 {name=p1 lab=inp}
C {ipin.sym} -300 30 0 0 {name=p2 lab=inn}
C {ipin.sym} -300 60 0 0 {name=p3 lab=refp}
C {ipin.sym} -300 90 0 0 {name=p4 lab=refn}
C {iopin.sym} -300 120 0 0 {name=p5 lab=sump}
C {iopin.sym} -300 150 0 0 {name=p6 lab=sumn}
C {iopin.sym} -300 180 0 0 {name=p7 lab=outap}
C {iopin.sym} -300 210 0 0 {name=p8 lab=outan}
C {ipin.sym} -300 240 0 0 {name=p9 lab=p1}
C {ipin.sym} -300 270 0 0 {name=p10 lab=p1s}
C {ipin.sym} -300 300 0 0 {name=p11 lab=p2l}
C {ipin.sym} -300 330 0 0 {name=p12 lab=p2e}
C {ipin.sym} -300 360 0 0 {name=p13 lab=p1y}
C {ipin.sym} -300 390 0 0 {name=p14 lab=p1yb}
C {ipin.sym} -300 420 0 0 {name=p15 lab=eq}
C {ipin.sym} -300 450 0 0 {name=p16 lab=lvl}
C {iopin.sym} -300 480 0 0 {name=p17 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 100 0 0 {name=MI1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 70 0 1 {name=l1 lab=lpp}
C {lab_pin.sym} 80 100 0 0 {name=l2 lab=p2l}
C {lab_pin.sym} 120 130 0 1 {name=l3 lab=inp}
C {lab_pin.sym} 120 100 0 1 {name=l4 lab=vss}
T {input sampling, 0.58 V drive at 1.08 V} 170 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 100 0 0 {name=MI2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 640 70 0 1 {name=l5 lab=lpn}
C {lab_pin.sym} 600 100 0 0 {name=l6 lab=p2l}
C {lab_pin.sym} 640 130 0 1 {name=l7 lab=inn}
C {lab_pin.sym} 640 100 0 1 {name=l8 lab=vss}
T {matched to MI1} 690 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1140 100 0 0 {name=MR1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1160 70 0 1 {name=l9 lab=lpp}
C {lab_pin.sym} 1120 100 0 0 {name=l10 lab=p1y}
C {lab_pin.sym} 1160 130 0 1 {name=l11 lab=refp}
C {lab_pin.sym} 1160 100 0 1 {name=l12 lab=vss}
T {DAC 1 for y_d = 1} 1210 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1660 100 0 0 {name=MR2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1680 70 0 1 {name=l13 lab=lpp}
C {lab_pin.sym} 1640 100 0 0 {name=l14 lab=p1yb}
C {lab_pin.sym} 1680 130 0 1 {name=l15 lab=refn}
C {lab_pin.sym} 1680 100 0 1 {name=l16 lab=vss}
T {DAC 1 for y_d = 0} 1730 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 260 0 0 {name=MR3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 230 0 1 {name=l17 lab=lpn}
C {lab_pin.sym} 80 260 0 0 {name=l18 lab=p1y}
C {lab_pin.sym} 120 290 0 1 {name=l19 lab=refn}
C {lab_pin.sym} 120 260 0 1 {name=l20 lab=vss}
T {DAC 1 for y_d = 1} 170 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 260 0 0 {name=MR4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 640 230 0 1 {name=l21 lab=lpn}
C {lab_pin.sym} 600 260 0 0 {name=l22 lab=p1yb}
C {lab_pin.sym} 640 290 0 1 {name=l23 lab=refp}
C {lab_pin.sym} 640 260 0 1 {name=l24 lab=vss}
T {DAC 1 for y_d = 0} 690 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1140 260 0 0 {name=MB1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1160 230 0 1 {name=l25 lab=rpp}
C {lab_pin.sym} 1120 260 0 0 {name=l26 lab=p2e}
C {lab_pin.sym} 1160 290 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 1160 260 0 1 {name=l28 lab=vss}
T {bottom plate, opens first} 1210 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1660 260 0 0 {name=MB2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1680 230 0 1 {name=l29 lab=rpn}
C {lab_pin.sym} 1640 260 0 0 {name=l30 lab=p2e}
C {lab_pin.sym} 1680 290 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 1680 260 0 1 {name=l32 lab=vss}
T {matched to MB1} 1730 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 420 0 0 {name=MS1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 390 0 1 {name=l33 lab=rpp}
C {lab_pin.sym} 80 420 0 0 {name=l34 lab=p1s}
C {lab_pin.sym} 120 450 0 1 {name=l35 lab=sumn}
C {lab_pin.sym} 120 420 0 1 {name=l36 lab=vss}
T {sampling cap to the summing node} 170 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 420 0 0 {name=MS2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 640 390 0 1 {name=l37 lab=rpn}
C {lab_pin.sym} 600 420 0 0 {name=l38 lab=p1s}
C {lab_pin.sym} 640 450 0 1 {name=l39 lab=sump}
C {lab_pin.sym} 640 420 0 1 {name=l40 lab=vss}
T {matched to MS1} 690 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1140 420 0 0 {name=MS3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1160 390 0 1 {name=l41 lab=ip}
C {lab_pin.sym} 1120 420 0 0 {name=l42 lab=p1}
C {lab_pin.sym} 1160 450 0 1 {name=l43 lab=tp}
C {lab_pin.sym} 1160 420 0 1 {name=l44 lab=vss}
T {outer half of the T-switch to the summing node} 1210 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1660 420 0 0 {name=MS4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1680 390 0 1 {name=l45 lab=in}
C {lab_pin.sym} 1640 420 0 0 {name=l46 lab=p1}
C {lab_pin.sym} 1680 450 0 1 {name=l47 lab=tn}
C {lab_pin.sym} 1680 420 0 1 {name=l48 lab=vss}
T {matched to MS3} 1730 460 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 620 580 0 0 {name=CSP[7:0] model=cap_cmim w=6.4e-6 l=6.4e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 620 550 0 0 {name=l53 lab=rpp}
C {lab_pin.sym} 620 610 0 0 {name=l54 lab=lpp}
T {C_S1 = 0.5 pF, a1 = 0.5} 690 620 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1140 580 0 0 {name=CSN[7:0] model=cap_cmim w=6.4e-6 l=6.4e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1140 550 0 0 {name=l55 lab=rpn}
C {lab_pin.sym} 1140 610 0 0 {name=l56 lab=lpn}
T {matched to CSP} 1210 620 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1660 580 0 0 {name=CIP[15:0] model=cap_cmim w=6.4e-6 l=6.4e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1660 550 0 0 {name=l57 lab=ip}
C {lab_pin.sym} 1660 610 0 0 {name=l58 lab=outap}
T {C_I1 = 1 pF} 1730 620 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 100 740 0 0 {name=CIN[15:0] model=cap_cmim w=6.4e-6 l=6.4e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 100 710 0 0 {name=l59 lab=in}
C {lab_pin.sym} 100 770 0 0 {name=l60 lab=outan}
T {matched to CIP} 170 780 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 620 740 0 0 {name=CW1 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 620 710 0 0 {name=l61 lab=lpp}
C {lab_pin.sym} 620 770 0 0 {name=l62 lab=vss}
T {wiring} 690 780 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1140 740 0 0 {name=CW2 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1140 710 0 0 {name=l63 lab=lpn}
C {lab_pin.sym} 1140 770 0 0 {name=l64 lab=vss}
T {wiring} 1210 780 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1660 740 0 0 {name=CW3 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1660 710 0 0 {name=l65 lab=rpp}
C {lab_pin.sym} 1660 770 0 0 {name=l66 lab=vss}
T {wiring} 1730 780 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 100 900 0 0 {name=CW4 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 100 870 0 0 {name=l67 lab=rpn}
C {lab_pin.sym} 100 930 0 0 {name=l68 lab=vss}
T {wiring} 170 940 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 620 900 0 0 {name=CW5 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 620 870 0 0 {name=l69 lab=ip}
C {lab_pin.sym} 620 930 0 0 {name=l70 lab=vss}
T {wiring} 690 940 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1140 900 0 0 {name=CW6 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1140 870 0 0 {name=l71 lab=in}
C {lab_pin.sym} 1140 930 0 0 {name=l72 lab=vss}
T {wiring} 1210 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 580 0 0 {name=MS5 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 550 0 1 {name=l73 lab=tp}
C {lab_pin.sym} 80 580 0 0 {name=l74 lab=p1}
C {lab_pin.sym} 120 610 0 1 {name=l75 lab=sumn}
C {lab_pin.sym} 120 580 0 1 {name=l76 lab=vss}
T {inner half of the T-switch, sees no voltage while open} 170 620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1660 900 0 0 {name=MS6 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1680 870 0 1 {name=l77 lab=tn}
C {lab_pin.sym} 1640 900 0 0 {name=l78 lab=p1}
C {lab_pin.sym} 1680 930 0 1 {name=l79 lab=sump}
C {lab_pin.sym} 1680 900 0 1 {name=l80 lab=vss}
T {matched to MS5} 1730 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 1060 0 0 {name=MT1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 1030 0 1 {name=l81 lab=tp}
C {lab_pin.sym} 80 1060 0 0 {name=l82 lab=p2e}
C {lab_pin.sym} 120 1090 0 1 {name=l83 lab=vss}
C {lab_pin.sym} 120 1060 0 1 {name=l84 lab=vss}
T {ties the T midpoint to vss while open} 170 1100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 1060 0 0 {name=MT2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 640 1030 0 1 {name=l85 lab=tn}
C {lab_pin.sym} 600 1060 0 0 {name=l86 lab=p2e}
C {lab_pin.sym} 640 1090 0 1 {name=l87 lab=vss}
C {lab_pin.sym} 640 1060 0 1 {name=l88 lab=vss}
T {matched to MT1} 690 1100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1140 1060 0 0 {name=ME1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1160 1030 0 1 {name=l89 lab=ip}
C {lab_pin.sym} 1120 1060 0 0 {name=l90 lab=eq}
C {lab_pin.sym} 1160 1090 0 1 {name=l91 lab=lvl}
C {lab_pin.sym} 1160 1060 0 1 {name=l92 lab=vss}
T {sets the held plate to the reset level} 1210 1100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1660 1060 0 0 {name=ME2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1680 1030 0 1 {name=l93 lab=in}
C {lab_pin.sym} 1640 1060 0 0 {name=l94 lab=eq}
C {lab_pin.sym} 1680 1090 0 1 {name=l95 lab=lvl}
C {lab_pin.sym} 1680 1060 0 1 {name=l96 lab=vss}
T {matched to ME1} 1730 1100 0 0 0.2 0.2 {}
