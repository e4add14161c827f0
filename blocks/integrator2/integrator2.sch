v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Integrator 2 with DAC 2 and level shift} 0 -260 0 0 0.6 0.6 {}
C {ipin.sym} -300 0 0 0 {name=p1 lab=outap}
C {ipin.sym} -300 30 0 0 {name=p2 lab=outan}
C {iopin.sym} -300 60 0 0 {name=p3 lab=sump}
C {iopin.sym} -300 90 0 0 {name=p4 lab=sumn}
C {iopin.sym} -300 120 0 0 {name=p5 lab=outbp}
C {iopin.sym} -300 150 0 0 {name=p6 lab=outbn}
C {ipin.sym} -300 180 0 0 {name=p7 lab=refp}
C {ipin.sym} -300 210 0 0 {name=p8 lab=refn}
C {ipin.sym} -300 240 0 0 {name=p9 lab=p1e}
C {ipin.sym} -300 270 0 0 {name=p10 lab=p1l}
C {ipin.sym} -300 300 0 0 {name=p11 lab=p2}
C {ipin.sym} -300 330 0 0 {name=p12 lab=p2s}
C {ipin.sym} -300 360 0 0 {name=p13 lab=p2y}
C {ipin.sym} -300 390 0 0 {name=p14 lab=p2yb}
C {ipin.sym} -300 420 0 0 {name=p15 lab=dc}
C {ipin.sym} -300 450 0 0 {name=p16 lab=eq}
C {ipin.sym} -300 480 0 0 {name=p17 lab=lvl}
C {iopin.sym} -300 510 0 0 {name=p18 lab=vdda}
C {iopin.sym} -300 540 0 0 {name=p19 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 100 100 0 0 {name=CSP[3:0] model=cap_cmim w=6.4e-6 l=6.4e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 100 70 0 0 {name=l1 lab=r2p}
C {lab_pin.sym} 100 130 0 0 {name=l2 lab=outap}
T {C_S2 = 0.25 pF on pair A, a2 = 0.5} 170 140 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 620 100 0 0 {name=CSN[3:0] model=cap_cmim w=6.4e-6 l=6.4e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 620 70 0 0 {name=l3 lab=r2n}
C {lab_pin.sym} 620 130 0 0 {name=l4 lab=outan}
T {matched to CSP} 690 140 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1140 100 0 0 {name=CDP[1:0] model=cap_cmim w=6.4e-6 l=6.4e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1140 70 0 0 {name=l5 lab=r2p}
C {lab_pin.sym} 1140 130 0 0 {name=l6 lab=dcl}
T {C_DC2 = C_S2/2 cancels the vdda/2 step} 1210 140 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1660 100 0 0 {name=CDN[1:0] model=cap_cmim w=6.4e-6 l=6.4e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1660 70 0 0 {name=l7 lab=r2n}
C {lab_pin.sym} 1660 130 0 0 {name=l8 lab=dcl}
T {matched to CDP} 1730 140 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 100 260 0 0 {name=CAP[1:0] model=cap_cmim w=6.4e-6 l=6.4e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 100 230 0 0 {name=l9 lab=r2p}
C {lab_pin.sym} 100 290 0 0 {name=l10 lab=ldp}
T {C_DAC2 = 0.125 pF, b2 = 0.25} 170 300 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 620 260 0 0 {name=CAN[1:0] model=cap_cmim w=6.4e-6 l=6.4e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 620 230 0 0 {name=l11 lab=r2n}
C {lab_pin.sym} 620 290 0 0 {name=l12 lab=ldn}
T {matched to CAP} 690 300 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1140 260 0 0 {name=CIP[7:0] model=cap_cmim w=6.4e-6 l=6.4e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1140 230 0 0 {name=l13 lab=ip}
C {lab_pin.sym} 1140 290 0 0 {name=l14 lab=outbp}
T {C_I2 = 0.5 pF} 1210 300 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1660 260 0 0 {name=CIN[7:0] model=cap_cmim w=6.4e-6 l=6.4e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1660 230 0 0 {name=l15 lab=in}
C {lab_pin.sym} 1660 290 0 0 {name=l16 lab=outbn}
T {matched to CIP} 1730 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 420 0 0 {name=MI1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 390 0 1 {name=l17 lab=vdda}
C {lab_pin.sym} 80 420 0 0 {name=l18 lab=dc}
C {lab_pin.sym} 120 450 0 1 {name=l19 lab=dcl}
C {lab_pin.sym} 120 420 0 1 {name=l20 lab=vdda}
T {C_DC2 at vdda in phase 1} 170 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 420 0 0 {name=MI2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 640 390 0 1 {name=l21 lab=dcl}
C {lab_pin.sym} 600 420 0 0 {name=l22 lab=dc}
C {lab_pin.sym} 640 450 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 640 420 0 1 {name=l24 lab=vss}
T {C_DC2 at vss in phase 2} 690 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1140 420 0 0 {name=MB1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1160 390 0 1 {name=l25 lab=r2p}
C {lab_pin.sym} 1120 420 0 0 {name=l26 lab=p1e}
C {lab_pin.sym} 1160 450 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 1160 420 0 1 {name=l28 lab=vss}
T {bottom plate, opens before pair A turns off} 1210 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1660 420 0 0 {name=MB2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1680 390 0 1 {name=l29 lab=r2n}
C {lab_pin.sym} 1640 420 0 0 {name=l30 lab=p1e}
C {lab_pin.sym} 1680 450 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 1680 420 0 1 {name=l32 lab=vss}
T {matched to MB1} 1730 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 580 0 0 {name=MS1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 550 0 1 {name=l33 lab=r2p}
C {lab_pin.sym} 80 580 0 0 {name=l34 lab=p2s}
C {lab_pin.sym} 120 610 0 1 {name=l35 lab=sumn}
C {lab_pin.sym} 120 580 0 1 {name=l36 lab=vss}
T {sampling caps to the summing node} 170 620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 580 0 0 {name=MS2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 640 550 0 1 {name=l37 lab=r2n}
C {lab_pin.sym} 600 580 0 0 {name=l38 lab=p2s}
C {lab_pin.sym} 640 610 0 1 {name=l39 lab=sump}
C {lab_pin.sym} 640 580 0 1 {name=l40 lab=vss}
T {matched to MS1} 690 620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1140 580 0 0 {name=MS3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1160 550 0 1 {name=l41 lab=ip}
C {lab_pin.sym} 1120 580 0 0 {name=l42 lab=p2}
C {lab_pin.sym} 1160 610 0 1 {name=l43 lab=tp}
C {lab_pin.sym} 1160 580 0 1 {name=l44 lab=vss}
T {outer half of the T-switch to the summing node} 1210 620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1660 580 0 0 {name=MS4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1680 550 0 1 {name=l45 lab=in}
C {lab_pin.sym} 1640 580 0 0 {name=l46 lab=p2}
C {lab_pin.sym} 1680 610 0 1 {name=l47 lab=tn}
C {lab_pin.sym} 1680 580 0 1 {name=l48 lab=vss}
T {matched to MS3} 1730 620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 740 0 0 {name=MD1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 710 0 1 {name=l49 lab=ldp}
C {lab_pin.sym} 80 740 0 0 {name=l50 lab=p1l}
C {lab_pin.sym} 120 770 0 1 {name=l51 lab=vss}
C {lab_pin.sym} 120 740 0 1 {name=l52 lab=vss}
T {DAC 2 reset level in phase 1} 170 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 740 0 0 {name=MD2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 640 710 0 1 {name=l53 lab=ldn}
C {lab_pin.sym} 600 740 0 0 {name=l54 lab=p1l}
C {lab_pin.sym} 640 770 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 640 740 0 1 {name=l56 lab=vss}
T {matched to MD1} 690 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1140 740 0 0 {name=MD3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1160 710 0 1 {name=l57 lab=ldp}
C {lab_pin.sym} 1120 740 0 0 {name=l58 lab=p2y}
C {lab_pin.sym} 1160 770 0 1 {name=l59 lab=refp}
C {lab_pin.sym} 1160 740 0 1 {name=l60 lab=vss}
T {DAC 2 for y_d = 1} 1210 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1660 740 0 0 {name=MD4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1680 710 0 1 {name=l61 lab=ldp}
C {lab_pin.sym} 1640 740 0 0 {name=l62 lab=p2yb}
C {lab_pin.sym} 1680 770 0 1 {name=l63 lab=refn}
C {lab_pin.sym} 1680 740 0 1 {name=l64 lab=vss}
T {DAC 2 for y_d = 0} 1730 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 900 0 0 {name=MD5 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 870 0 1 {name=l65 lab=ldn}
C {lab_pin.sym} 80 900 0 0 {name=l66 lab=p2y}
C {lab_pin.sym} 120 930 0 1 {name=l67 lab=refn}
C {lab_pin.sym} 120 900 0 1 {name=l68 lab=vss}
T {DAC 2 for y_d = 1} 170 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 900 0 0 {name=MD6 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 640 870 0 1 {name=l69 lab=ldn}
C {lab_pin.sym} 600 900 0 0 {name=l70 lab=p2yb}
C {lab_pin.sym} 640 930 0 1 {name=l71 lab=refp}
C {lab_pin.sym} 640 900 0 1 {name=l72 lab=vss}
T {DAC 2 for y_d = 0} 690 940 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1660 900 0 0 {name=CW1 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1660 870 0 0 {name=l77 lab=r2p}
C {lab_pin.sym} 1660 930 0 0 {name=l78 lab=vss}
T {wiring} 1730 940 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 100 1060 0 0 {name=CW2 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 100 1030 0 0 {name=l79 lab=r2n}
C {lab_pin.sym} 100 1090 0 0 {name=l80 lab=vss}
T {wiring} 170 1100 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 620 1060 0 0 {name=CW3 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 620 1030 0 0 {name=l81 lab=ip}
C {lab_pin.sym} 620 1090 0 0 {name=l82 lab=vss}
T {wiring} 690 1100 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1140 1060 0 0 {name=CW4 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1140 1030 0 0 {name=l83 lab=in}
C {lab_pin.sym} 1140 1090 0 0 {name=l84 lab=vss}
T {wiring} 1210 1100 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1660 1060 0 0 {name=CW5 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1660 1030 0 0 {name=l85 lab=ldp}
C {lab_pin.sym} 1660 1090 0 0 {name=l86 lab=vss}
T {wiring} 1730 1100 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 100 1220 0 0 {name=CW6 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 100 1190 0 0 {name=l87 lab=ldn}
C {lab_pin.sym} 100 1250 0 0 {name=l88 lab=vss}
T {wiring} 170 1260 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 620 1220 0 0 {name=CW7 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 620 1190 0 0 {name=l89 lab=dcl}
C {lab_pin.sym} 620 1250 0 0 {name=l90 lab=vss}
T {wiring} 690 1260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1140 900 0 0 {name=MS5 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1160 870 0 1 {name=l91 lab=tp}
C {lab_pin.sym} 1120 900 0 0 {name=l92 lab=p2}
C {lab_pin.sym} 1160 930 0 1 {name=l93 lab=sumn}
C {lab_pin.sym} 1160 900 0 1 {name=l94 lab=vss}
T {inner half of the T-switch, sees no voltage while open} 1210 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1140 1220 0 0 {name=MS6 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1160 1190 0 1 {name=l95 lab=tn}
C {lab_pin.sym} 1120 1220 0 0 {name=l96 lab=p2}
C {lab_pin.sym} 1160 1250 0 1 {name=l97 lab=sump}
C {lab_pin.sym} 1160 1220 0 1 {name=l98 lab=vss}
T {matched to MS5} 1210 1260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1660 1220 0 0 {name=MT1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1680 1190 0 1 {name=l99 lab=tp}
C {lab_pin.sym} 1640 1220 0 0 {name=l100 lab=p1l}
C {lab_pin.sym} 1680 1250 0 1 {name=l101 lab=vss}
C {lab_pin.sym} 1680 1220 0 1 {name=l102 lab=vss}
T {ties the T midpoint to vss while open} 1730 1260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 1380 0 0 {name=MT2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 1350 0 1 {name=l103 lab=tn}
C {lab_pin.sym} 80 1380 0 0 {name=l104 lab=p1l}
C {lab_pin.sym} 120 1410 0 1 {name=l105 lab=vss}
C {lab_pin.sym} 120 1380 0 1 {name=l106 lab=vss}
T {matched to MT1} 170 1420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 1380 0 0 {name=ME1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 640 1350 0 1 {name=l107 lab=ip}
C {lab_pin.sym} 600 1380 0 0 {name=l108 lab=eq}
C {lab_pin.sym} 640 1410 0 1 {name=l109 lab=lvl}
C {lab_pin.sym} 640 1380 0 1 {name=l110 lab=vss}
T {sets the held plate to the reset level} 690 1420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1140 1380 0 0 {name=ME2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1160 1350 0 1 {name=l111 lab=in}
C {lab_pin.sym} 1120 1380 0 0 {name=l112 lab=eq}
C {lab_pin.sym} 1160 1410 0 1 {name=l113 lab=lvl}
C {lab_pin.sym} 1160 1380 0 1 {name=l114 lab=vss}
T {matched to ME1} 1210 1420 0 0 0.2 0.2 {}
