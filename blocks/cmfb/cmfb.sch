v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Dynamic CMFB for one output pair} 0 -260 0 0 0.6 0.6 {}
T {Refreshed from vbp2 whenever the pair is off. At turn-on cr lifts ctl by
vdda cr/(2 cs), which the outputs undo by falling to vdda/2.} 0 -200 0 0 0.3 0.3 {}
C {ipin.sym} -300 0 0 0 {name=p1 lab=outp}
C {ipin.sym} -300 30 0 0 {name=p2 lab=outn}
C {opin.sym} -300 60 0 0 {name=p3 lab=ctl}
C {ipin.sym} -300 90 0 0 {name=p4 lab=en}
C {ipin.sym} -300 120 0 0 {name=p5 lab=en_b}
C {ipin.sym} -300 150 0 0 {name=p6 lab=vbp2}
C {iopin.sym} -300 180 0 0 {name=p7 lab=vdda}
C {iopin.sym} -300 210 0 0 {name=p8 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 100 100 0 0 {name=CS1[1:0] model=cap_cmim w=6.4e-6 l=6.4e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 100 70 0 0 {name=l1 lab=ctl}
C {lab_pin.sym} 100 130 0 0 {name=l2 lab=outp}
T {125 fF sense, ten times the ctl parasitic} 170 140 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 620 100 0 0 {name=CS2[1:0] model=cap_cmim w=6.4e-6 l=6.4e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 620 70 0 0 {name=l3 lab=ctl}
C {lab_pin.sym} 620 130 0 0 {name=l4 lab=outn}
T {matched to CS1} 690 140 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1140 100 0 0 {name=CR[1:0] model=cap_cmim w=6.4e-6 l=6.4e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1140 70 0 0 {name=l5 lab=ctl}
C {lab_pin.sym} 1140 130 0 0 {name=l6 lab=drv}
T {half the total sense capacitance sets the vdda/2 shift} 1210 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1660 100 0 0 {name=MI1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1680 70 0 1 {name=l7 lab=sp}
C {lab_pin.sym} 1640 100 0 0 {name=l8 lab=en_b}
C {lab_pin.sym} 1680 130 0 1 {name=l9 lab=drv}
C {lab_pin.sym} 1680 100 0 1 {name=l10 lab=vdda}
T {drives cr to vdda while the pair is on} 1730 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 260 0 0 {name=MI2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 230 0 1 {name=l11 lab=drv}
C {lab_pin.sym} 80 260 0 0 {name=l12 lab=en_b}
C {lab_pin.sym} 120 290 0 1 {name=l13 lab=vss}
C {lab_pin.sym} 120 260 0 1 {name=l14 lab=vss}
T {drives cr to vss while the pair is off} 170 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 260 0 0 {name=MT1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 640 230 0 1 {name=l15 lab=ctl}
C {lab_pin.sym} 600 260 0 0 {name=l16 lab=en_b}
C {lab_pin.sym} 640 290 0 1 {name=l17 lab=vbp2}
C {lab_pin.sym} 640 260 0 1 {name=l18 lab=vss}
T {refresh switch, minimum size for low injection} 690 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1140 260 0 0 {name=MT2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1160 230 0 1 {name=l19 lab=vbp2}
C {lab_pin.sym} 1120 260 0 0 {name=l20 lab=en}
C {lab_pin.sym} 1160 290 0 1 {name=l21 lab=ctl}
C {lab_pin.sym} 1160 260 0 1 {name=l22 lab=vdda}
T {pmos half passes vbp2 near vdda} 1210 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 420 0 0 {name=MR l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 640 450 0 1 {name=l27 lab=sp}
C {lab_pin.sym} 600 420 0 0 {name=l28 lab=vbp2}
C {lab_pin.sym} 640 390 0 1 {name=l29 lab=vdda}
C {lab_pin.sym} 640 420 0 1 {name=l30 lab=vdda}
T {one load unit, so the drive ramps as the outputs fall} 690 460 0 0 0.2 0.2 {}
C {sg13g2_pr/dpantenna.sym} 620 580 0 0 {name=D2 model=dpantenna l=0.45u w=0.45u spiceprefix=X}
C {lab_pin.sym} 620 550 0 0 {name=l42 lab=vdda}
C {lab_pin.sym} 620 610 0 0 {name=l43 lab=en}
T {antenna diode beside MT2} 670 620 0 0 0.2 0.2 {}
C {sg13g2_pr/dpantenna.sym} 1140 580 0 0 {name=D3 model=dpantenna l=0.45u w=0.45u spiceprefix=X}
C {lab_pin.sym} 1140 550 0 0 {name=l44 lab=vdda}
C {lab_pin.sym} 1140 610 0 0 {name=l45 lab=en_b}
T {antenna diode beside MI1} 1190 620 0 0 0.2 0.2 {}
