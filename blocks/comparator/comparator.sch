v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Latch comparator} -600 -240 0 0 0.8 0.8 {}
T {The core runs from vdda because vddd bounces at the strobe edge,
while the latch is resolving 1 mV. Everything past the detectors
runs from vddd, the supply of the logic that reads y and done,
which keeps the logic switching current off vdda.} -600 400 0 0 0.25 0.25 {}
T {Ports} -600 -80 0 0 0.4 0.4 {}
C {ipin.sym} -500 0 0 0 {name=p1 lab=inp}
C {ipin.sym} -500 40 0 0 {name=p2 lab=inn}
C {ipin.sym} -500 80 0 0 {name=p3 lab=clk}
C {opin.sym} -440 120 0 0 {name=p4 lab=y}
C {opin.sym} -440 160 0 0 {name=p5 lab=done}
C {iopin.sym} -440 200 0 0 {name=p6 lab=vdda}
C {iopin.sym} -440 240 0 0 {name=p7 lab=vddd}
C {iopin.sym} -440 280 0 0 {name=p8 lab=vss}
T {Latch core on vdda} -40 -80 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 40 0 0 {name=M1
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 20 10 20 -10 {lab=tail}
N 20 70 20 90 {lab=vss}
C {lab_pin.sym} 20 -10 0 1 {name=l1 sig_type=std_logic lab=tail}
C {lab_pin.sym} -20 40 0 0 {name=l2 sig_type=std_logic lab=clk}
C {lab_pin.sym} 20 90 0 1 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 40 0 1 {name=l4 sig_type=std_logic lab=vss}
T {Tail switch. 2u keeps its drop small against
the pair's gate drive at a 0.54 V common mode} 260 10 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 220 0 0 {name=M2
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 20 190 20 170 {lab=drain_n}
N 20 250 20 270 {lab=tail}
C {lab_pin.sym} 20 170 0 1 {name=l5 sig_type=std_logic lab=drain_n}
C {lab_pin.sym} -20 220 0 0 {name=l6 sig_type=std_logic lab=inp}
C {lab_pin.sym} 20 270 0 1 {name=l7 sig_type=std_logic lab=tail}
C {lab_pin.sym} 20 220 0 1 {name=l8 sig_type=std_logic lab=vss}
T {Input pair. 2u at minimum length resolves 1 mV
in under 5 ns at ss and loads each input
with about 3 fF} 260 190 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=M3
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 20 370 20 350 {lab=drain_p}
N 20 430 20 450 {lab=tail}
C {lab_pin.sym} 20 350 0 1 {name=l9 sig_type=std_logic lab=drain_p}
C {lab_pin.sym} -20 400 0 0 {name=l10 sig_type=std_logic lab=inn}
C {lab_pin.sym} 20 450 0 1 {name=l11 sig_type=std_logic lab=tail}
C {lab_pin.sym} 20 400 0 1 {name=l12 sig_type=std_logic lab=vss}
T {Matched to M2} 260 370 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 580 0 0 {name=M4
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 20 550 20 530 {lab=latch_n}
N 20 610 20 630 {lab=drain_n}
C {lab_pin.sym} 20 530 0 1 {name=l13 sig_type=std_logic lab=latch_n}
C {lab_pin.sym} -20 580 0 0 {name=l14 sig_type=std_logic lab=latch_p}
C {lab_pin.sym} 20 630 0 1 {name=l15 sig_type=std_logic lab=drain_n}
C {lab_pin.sym} 20 580 0 1 {name=l16 sig_type=std_logic lab=vss}
T {Cross-coupled NMOS. Half the pair width keeps
the drain nodes light} 260 550 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 760 0 0 {name=M5
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 20 730 20 710 {lab=latch_p}
N 20 790 20 810 {lab=drain_p}
C {lab_pin.sym} 20 710 0 1 {name=l17 sig_type=std_logic lab=latch_p}
C {lab_pin.sym} -20 760 0 0 {name=l18 sig_type=std_logic lab=latch_n}
C {lab_pin.sym} 20 810 0 1 {name=l19 sig_type=std_logic lab=drain_p}
C {lab_pin.sym} 20 760 0 1 {name=l20 sig_type=std_logic lab=vss}
T {Matched to M4} 260 730 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 940 0 0 {name=M6
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 20 910 20 890 {lab=vdda}
N 20 970 20 990 {lab=latch_n}
C {lab_pin.sym} 20 890 0 1 {name=l21 sig_type=std_logic lab=vdda}
C {lab_pin.sym} -20 940 0 0 {name=l22 sig_type=std_logic lab=latch_p}
C {lab_pin.sym} 20 990 0 1 {name=l23 sig_type=std_logic lab=latch_n}
C {lab_pin.sym} 20 940 0 1 {name=l24 sig_type=std_logic lab=vdda}
T {Cross-coupled PMOS. 1u pulls the high output
back to vdda within the decision} 260 910 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1120 0 0 {name=M7
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 20 1090 20 1070 {lab=vdda}
N 20 1150 20 1170 {lab=latch_p}
C {lab_pin.sym} 20 1070 0 1 {name=l25 sig_type=std_logic lab=vdda}
C {lab_pin.sym} -20 1120 0 0 {name=l26 sig_type=std_logic lab=latch_n}
C {lab_pin.sym} 20 1170 0 1 {name=l27 sig_type=std_logic lab=latch_p}
C {lab_pin.sym} 20 1120 0 1 {name=l28 sig_type=std_logic lab=vdda}
T {Matched to M6} 260 1090 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1300 0 0 {name=M8
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 20 1270 20 1250 {lab=vdda}
N 20 1330 20 1350 {lab=latch_n}
C {lab_pin.sym} 20 1250 0 1 {name=l29 sig_type=std_logic lab=vdda}
C {lab_pin.sym} -20 1300 0 0 {name=l30 sig_type=std_logic lab=clk}
C {lab_pin.sym} 20 1350 0 1 {name=l31 sig_type=std_logic lab=latch_n}
C {lab_pin.sym} 20 1300 0 1 {name=l32 sig_type=std_logic lab=vdda}
T {Output precharge. 0.5u resets the outputs well
within the reset phase and keeps the clk load small} 260 1270 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1480 0 0 {name=M9
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 20 1450 20 1430 {lab=vdda}
N 20 1510 20 1530 {lab=latch_p}
C {lab_pin.sym} 20 1430 0 1 {name=l33 sig_type=std_logic lab=vdda}
C {lab_pin.sym} -20 1480 0 0 {name=l34 sig_type=std_logic lab=clk}
C {lab_pin.sym} 20 1530 0 1 {name=l35 sig_type=std_logic lab=latch_p}
C {lab_pin.sym} 20 1480 0 1 {name=l36 sig_type=std_logic lab=vdda}
T {Matched to M8} 260 1450 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1660 0 0 {name=M10
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 20 1630 20 1610 {lab=vdda}
N 20 1690 20 1710 {lab=drain_n}
C {lab_pin.sym} 20 1610 0 1 {name=l37 sig_type=std_logic lab=vdda}
C {lab_pin.sym} -20 1660 0 0 {name=l38 sig_type=std_logic lab=clk}
C {lab_pin.sym} 20 1710 0 1 {name=l39 sig_type=std_logic lab=drain_n}
C {lab_pin.sym} 20 1660 0 1 {name=l40 sig_type=std_logic lab=vdda}
T {Drain precharge. Clears the pair drains each
reset to avoid memory of the last decision} 260 1630 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1840 0 0 {name=M11
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 20 1810 20 1790 {lab=vdda}
N 20 1870 20 1890 {lab=drain_p}
C {lab_pin.sym} 20 1790 0 1 {name=l41 sig_type=std_logic lab=vdda}
C {lab_pin.sym} -20 1840 0 0 {name=l42 sig_type=std_logic lab=clk}
C {lab_pin.sym} 20 1890 0 1 {name=l43 sig_type=std_logic lab=drain_p}
C {lab_pin.sym} 20 1840 0 1 {name=l44 sig_type=std_logic lab=vdda}
T {Matched to M10} 260 1810 0 0 0.25 0.25 {}
T {Threshold detectors} 960 -80 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 40 0 0 {name=M12
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 1020 10 1020 -10 {lab=set_n}
N 1020 70 1020 90 {lab=latch_n}
C {lab_pin.sym} 1020 -10 0 1 {name=l45 sig_type=std_logic lab=set_n}
C {lab_pin.sym} 980 40 0 0 {name=l46 sig_type=std_logic lab=latch_p}
C {lab_pin.sym} 1020 90 0 1 {name=l47 sig_type=std_logic lab=latch_n}
C {lab_pin.sym} 1020 40 0 1 {name=l48 sig_type=std_logic lab=vss}
T {Gate and source on opposite latch outputs.
Conducts only once latch_p is a threshold above
latch_n, never while both fall together.
Near minimum to load the latch lightly} 1260 10 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 220 0 0 {name=M13
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 1020 190 1020 170 {lab=vddd}
N 1020 250 1020 270 {lab=set_n}
C {lab_pin.sym} 1020 170 0 1 {name=l49 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 980 220 0 0 {name=l50 sig_type=std_logic lab=clk}
C {lab_pin.sym} 1020 270 0 1 {name=l51 sig_type=std_logic lab=set_n}
C {lab_pin.sym} 1020 220 0 1 {name=l52 sig_type=std_logic lab=vddd}
T {Precharge of set_n on vddd, the supply of the
logic it drives. Near minimum, as it only
restores a few fF during reset} 1260 190 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 400 0 0 {name=M14
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 1020 370 1020 350 {lab=vddd}
N 1020 430 1020 450 {lab=set_n}
C {lab_pin.sym} 1020 350 0 1 {name=l53 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 980 400 0 0 {name=l54 sig_type=std_logic lab=reset_n}
C {lab_pin.sym} 1020 450 0 1 {name=l55 sig_type=std_logic lab=set_n}
C {lab_pin.sym} 1020 400 0 1 {name=l56 sig_type=std_logic lab=vddd}
T {Keeper. Holds set_n at vddd once reset_n has
fallen, against coupling from the hold latch.
Minimum size, as it never fights M12} 1260 370 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 580 0 0 {name=M15
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 1020 550 1020 530 {lab=reset_n}
N 1020 610 1020 630 {lab=latch_p}
C {lab_pin.sym} 1020 530 0 1 {name=l57 sig_type=std_logic lab=reset_n}
C {lab_pin.sym} 980 580 0 0 {name=l58 sig_type=std_logic lab=latch_n}
C {lab_pin.sym} 1020 630 0 1 {name=l59 sig_type=std_logic lab=latch_p}
C {lab_pin.sym} 1020 580 0 1 {name=l60 sig_type=std_logic lab=vss}
T {Matched to M12, for latch_n above latch_p} 1260 550 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 760 0 0 {name=M16
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 1020 730 1020 710 {lab=vddd}
N 1020 790 1020 810 {lab=reset_n}
C {lab_pin.sym} 1020 710 0 1 {name=l61 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 980 760 0 0 {name=l62 sig_type=std_logic lab=clk}
C {lab_pin.sym} 1020 810 0 1 {name=l63 sig_type=std_logic lab=reset_n}
C {lab_pin.sym} 1020 760 0 1 {name=l64 sig_type=std_logic lab=vddd}
T {Matched to M13} 1260 730 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 940 0 0 {name=M17
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 1020 910 1020 890 {lab=vddd}
N 1020 970 1020 990 {lab=reset_n}
C {lab_pin.sym} 1020 890 0 1 {name=l65 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 980 940 0 0 {name=l66 sig_type=std_logic lab=set_n}
C {lab_pin.sym} 1020 990 0 1 {name=l67 sig_type=std_logic lab=reset_n}
C {lab_pin.sym} 1020 940 0 1 {name=l68 sig_type=std_logic lab=vddd}
T {Matched to M14} 1260 910 0 0 0.25 0.25 {}
T {Hold latch on vddd} 1960 -80 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 40 0 0 {name=M18
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 2020 10 2020 -10 {lab=vddd}
N 2020 70 2020 90 {lab=y}
C {lab_pin.sym} 2020 -10 0 1 {name=l69 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 1980 40 0 0 {name=l70 sig_type=std_logic lab=set_n}
C {lab_pin.sym} 2020 90 0 1 {name=l71 sig_type=std_logic lab=y}
C {lab_pin.sym} 2020 40 0 1 {name=l72 sig_type=std_logic lab=vddd}
T {Sets y. 0.5u drives about 5 fF of phase
generator input well inside the decision time} 2260 10 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 220 0 0 {name=M19
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 2020 190 2020 170 {lab=vddd}
N 2020 250 2020 270 {lab=y}
C {lab_pin.sym} 2020 170 0 1 {name=l73 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 1980 220 0 0 {name=l74 sig_type=std_logic lab=y_n}
C {lab_pin.sym} 2020 270 0 1 {name=l75 sig_type=std_logic lab=y}
C {lab_pin.sym} 2020 220 0 1 {name=l76 sig_type=std_logic lab=vddd}
T {Holds y high. Same size as M18} 2260 190 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 400 0 0 {name=M20
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 2020 370 2020 350 {lab=y}
N 2020 430 2020 450 {lab=y_stack}
C {lab_pin.sym} 2020 350 0 1 {name=l77 sig_type=std_logic lab=y}
C {lab_pin.sym} 1980 400 0 0 {name=l78 sig_type=std_logic lab=set_n}
C {lab_pin.sym} 2020 450 0 1 {name=l79 sig_type=std_logic lab=y_stack}
C {lab_pin.sym} 2020 400 0 1 {name=l80 sig_type=std_logic lab=vss}
T {Series pull-down. 0.5u each roughly
balances the single PMOS} 2260 370 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 580 0 0 {name=M21
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 2020 550 2020 530 {lab=y_stack}
N 2020 610 2020 630 {lab=vss}
C {lab_pin.sym} 2020 530 0 1 {name=l81 sig_type=std_logic lab=y_stack}
C {lab_pin.sym} 1980 580 0 0 {name=l82 sig_type=std_logic lab=y_n}
C {lab_pin.sym} 2020 630 0 1 {name=l83 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2020 580 0 1 {name=l84 sig_type=std_logic lab=vss}
T {Matched to M20} 2260 550 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 760 0 0 {name=M22
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 2020 730 2020 710 {lab=vddd}
N 2020 790 2020 810 {lab=y_n}
C {lab_pin.sym} 2020 710 0 1 {name=l85 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 1980 760 0 0 {name=l86 sig_type=std_logic lab=reset_n}
C {lab_pin.sym} 2020 810 0 1 {name=l87 sig_type=std_logic lab=y_n}
C {lab_pin.sym} 2020 760 0 1 {name=l88 sig_type=std_logic lab=vddd}
T {Mirror of M18 for y_n} 2260 730 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 940 0 0 {name=M23
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 2020 910 2020 890 {lab=vddd}
N 2020 970 2020 990 {lab=y_n}
C {lab_pin.sym} 2020 890 0 1 {name=l89 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 1980 940 0 0 {name=l90 sig_type=std_logic lab=y}
C {lab_pin.sym} 2020 990 0 1 {name=l91 sig_type=std_logic lab=y_n}
C {lab_pin.sym} 2020 940 0 1 {name=l92 sig_type=std_logic lab=vddd}
T {Mirror of M19} 2260 910 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 1120 0 0 {name=M24
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 2020 1090 2020 1070 {lab=y_n}
N 2020 1150 2020 1170 {lab=y_n_stack}
C {lab_pin.sym} 2020 1070 0 1 {name=l93 sig_type=std_logic lab=y_n}
C {lab_pin.sym} 1980 1120 0 0 {name=l94 sig_type=std_logic lab=reset_n}
C {lab_pin.sym} 2020 1170 0 1 {name=l95 sig_type=std_logic lab=y_n_stack}
C {lab_pin.sym} 2020 1120 0 1 {name=l96 sig_type=std_logic lab=vss}
T {Mirror of M20} 2260 1090 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 1300 0 0 {name=M25
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 2020 1270 2020 1250 {lab=y_n_stack}
N 2020 1330 2020 1350 {lab=vss}
C {lab_pin.sym} 2020 1250 0 1 {name=l97 sig_type=std_logic lab=y_n_stack}
C {lab_pin.sym} 1980 1300 0 0 {name=l98 sig_type=std_logic lab=y}
C {lab_pin.sym} 2020 1350 0 1 {name=l99 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2020 1300 0 1 {name=l100 sig_type=std_logic lab=vss}
T {Mirror of M21} 2260 1270 0 0 0.25 0.25 {}
T {Done gate on vddd} 2960 -80 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 40 0 0 {name=M26
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 3020 10 3020 -10 {lab=pull_set}
N 3020 70 3020 90 {lab=done_raw}
C {lab_pin.sym} 3020 -10 0 1 {name=l101 sig_type=std_logic lab=pull_set}
C {lab_pin.sym} 2980 40 0 0 {name=l102 sig_type=std_logic lab=set_n}
C {lab_pin.sym} 3020 90 0 1 {name=l103 sig_type=std_logic lab=done_raw}
C {lab_pin.sym} 3020 40 0 1 {name=l104 sig_type=std_logic lab=vddd}
T {Raises done_raw only once set_n and y_n are
both low, which holds done until y has settled.
0.5u in series drives one gate input} 3260 10 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 220 0 0 {name=M27
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 3020 190 3020 170 {lab=vddd}
N 3020 250 3020 270 {lab=pull_set}
C {lab_pin.sym} 3020 170 0 1 {name=l105 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 2980 220 0 0 {name=l106 sig_type=std_logic lab=y_n}
C {lab_pin.sym} 3020 270 0 1 {name=l107 sig_type=std_logic lab=pull_set}
C {lab_pin.sym} 3020 220 0 1 {name=l108 sig_type=std_logic lab=vddd}
T {Same size as M26} 3260 190 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 400 0 0 {name=M28
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 3020 370 3020 350 {lab=pull_reset}
N 3020 430 3020 450 {lab=done_raw}
C {lab_pin.sym} 3020 350 0 1 {name=l109 sig_type=std_logic lab=pull_reset}
C {lab_pin.sym} 2980 400 0 0 {name=l110 sig_type=std_logic lab=reset_n}
C {lab_pin.sym} 3020 450 0 1 {name=l111 sig_type=std_logic lab=done_raw}
C {lab_pin.sym} 3020 400 0 1 {name=l112 sig_type=std_logic lab=vddd}
T {Same for reset_n and y} 3260 370 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 580 0 0 {name=M29
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 3020 550 3020 530 {lab=vddd}
N 3020 610 3020 630 {lab=pull_reset}
C {lab_pin.sym} 3020 530 0 1 {name=l113 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 2980 580 0 0 {name=l114 sig_type=std_logic lab=y}
C {lab_pin.sym} 3020 630 0 1 {name=l115 sig_type=std_logic lab=pull_reset}
C {lab_pin.sym} 3020 580 0 1 {name=l116 sig_type=std_logic lab=vddd}
T {Same size as M28} 3260 550 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 760 0 0 {name=M30
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 3020 730 3020 710 {lab=done_raw}
N 3020 790 3020 810 {lab=pull_down}
C {lab_pin.sym} 3020 710 0 1 {name=l117 sig_type=std_logic lab=done_raw}
C {lab_pin.sym} 2980 760 0 0 {name=l118 sig_type=std_logic lab=set_n}
C {lab_pin.sym} 3020 810 0 1 {name=l119 sig_type=std_logic lab=pull_down}
C {lab_pin.sym} 3020 760 0 1 {name=l120 sig_type=std_logic lab=vss}
T {Clears done_raw in reset. Near minimum,
as the reset has a whole phase} 3260 730 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 940 0 0 {name=M31
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 3020 910 3020 890 {lab=done_raw}
N 3020 970 3020 990 {lab=pull_down}
C {lab_pin.sym} 3020 890 0 1 {name=l121 sig_type=std_logic lab=done_raw}
C {lab_pin.sym} 2980 940 0 0 {name=l122 sig_type=std_logic lab=y_n}
C {lab_pin.sym} 3020 990 0 1 {name=l123 sig_type=std_logic lab=pull_down}
C {lab_pin.sym} 3020 940 0 1 {name=l124 sig_type=std_logic lab=vss}
T {Same size as M30} 3260 910 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 1120 0 0 {name=M32
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 3020 1090 3020 1070 {lab=pull_down}
N 3020 1150 3020 1170 {lab=vss}
C {lab_pin.sym} 3020 1070 0 1 {name=l125 sig_type=std_logic lab=pull_down}
C {lab_pin.sym} 2980 1120 0 0 {name=l126 sig_type=std_logic lab=reset_n}
C {lab_pin.sym} 3020 1170 0 1 {name=l127 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3020 1120 0 1 {name=l128 sig_type=std_logic lab=vss}
T {Same size as M30} 3260 1090 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 1300 0 0 {name=M33
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 3020 1270 3020 1250 {lab=pull_down}
N 3020 1330 3020 1350 {lab=vss}
C {lab_pin.sym} 3020 1250 0 1 {name=l129 sig_type=std_logic lab=pull_down}
C {lab_pin.sym} 2980 1300 0 0 {name=l130 sig_type=std_logic lab=y}
C {lab_pin.sym} 3020 1350 0 1 {name=l131 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3020 1300 0 1 {name=l132 sig_type=std_logic lab=vss}
T {Same size as M30} 3260 1270 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 1480 0 0 {name=M34
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 3020 1450 3020 1430 {lab=vddd}
N 3020 1510 3020 1530 {lab=done_n}
C {lab_pin.sym} 3020 1430 0 1 {name=l133 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 2980 1480 0 0 {name=l134 sig_type=std_logic lab=done_raw}
C {lab_pin.sym} 3020 1530 0 1 {name=l135 sig_type=std_logic lab=done_n}
C {lab_pin.sym} 3020 1480 0 1 {name=l136 sig_type=std_logic lab=vddd}
T {Small first buffer stage, light on done_raw} 3260 1450 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 1660 0 0 {name=M35
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 3020 1630 3020 1610 {lab=done_n}
N 3020 1690 3020 1710 {lab=vss}
C {lab_pin.sym} 3020 1610 0 1 {name=l137 sig_type=std_logic lab=done_n}
C {lab_pin.sym} 2980 1660 0 0 {name=l138 sig_type=std_logic lab=done_raw}
C {lab_pin.sym} 3020 1710 0 1 {name=l139 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3020 1660 0 1 {name=l140 sig_type=std_logic lab=vss}
T {Small first buffer stage} 3260 1630 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 1840 0 0 {name=M36
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 3020 1810 3020 1790 {lab=vddd}
N 3020 1870 3020 1890 {lab=done}
C {lab_pin.sym} 3020 1790 0 1 {name=l141 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 2980 1840 0 0 {name=l142 sig_type=std_logic lab=done_n}
C {lab_pin.sym} 3020 1890 0 1 {name=l143 sig_type=std_logic lab=done}
C {lab_pin.sym} 3020 1840 0 1 {name=l144 sig_type=std_logic lab=vddd}
T {Output stage. 1u drives the phase generator
input and its wire} 3260 1810 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 2020 0 0 {name=M37
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 3020 1990 3020 1970 {lab=done}
N 3020 2050 3020 2070 {lab=vss}
C {lab_pin.sym} 3020 1970 0 1 {name=l145 sig_type=std_logic lab=done}
C {lab_pin.sym} 2980 2020 0 0 {name=l146 sig_type=std_logic lab=done_n}
C {lab_pin.sym} 3020 2070 0 1 {name=l147 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3020 2020 0 1 {name=l148 sig_type=std_logic lab=vss}
T {Output stage, half the PMOS width} 3260 1990 0 0 0.25 0.25 {}
T {Estimated wire loads} 960 1200 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cpara.sym} 1000 1280 0 0 {name=C1
model=cparasitic
C=3f
spiceprefix=X
}
C {lab_pin.sym} 1000 1250 0 0 {name=l149 sig_type=std_logic lab=latch_n}
C {lab_pin.sym} 1000 1310 0 0 {name=l150 sig_type=std_logic lab=vss}
T {Latch outputs cross the core
to the detectors} 1260 1260 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 1000 1400 0 0 {name=C2
model=cparasitic
C=3f
spiceprefix=X
}
C {lab_pin.sym} 1000 1370 0 0 {name=l151 sig_type=std_logic lab=latch_p}
C {lab_pin.sym} 1000 1430 0 0 {name=l152 sig_type=std_logic lab=vss}
T {Matched to C1} 1260 1380 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 1000 1520 0 0 {name=C3
model=cparasitic
C=2f
spiceprefix=X
}
C {lab_pin.sym} 1000 1490 0 0 {name=l153 sig_type=std_logic lab=drain_n}
C {lab_pin.sym} 1000 1550 0 0 {name=l154 sig_type=std_logic lab=vss}
T {Short drain straps} 1260 1500 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 1000 1640 0 0 {name=C4
model=cparasitic
C=2f
spiceprefix=X
}
C {lab_pin.sym} 1000 1610 0 0 {name=l155 sig_type=std_logic lab=drain_p}
C {lab_pin.sym} 1000 1670 0 0 {name=l156 sig_type=std_logic lab=vss}
T {Matched to C3} 1260 1620 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 1000 1760 0 0 {name=C5
model=cparasitic
C=2f
spiceprefix=X
}
C {lab_pin.sym} 1000 1730 0 0 {name=l157 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1000 1790 0 0 {name=l158 sig_type=std_logic lab=vss}
T {Tail strap} 1260 1740 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 1000 1880 0 0 {name=C6
model=cparasitic
C=2f
spiceprefix=X
}
C {lab_pin.sym} 1000 1850 0 0 {name=l159 sig_type=std_logic lab=set_n}
C {lab_pin.sym} 1000 1910 0 0 {name=l160 sig_type=std_logic lab=vss}
T {Detector to the logic} 1260 1860 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 1000 2000 0 0 {name=C7
model=cparasitic
C=2f
spiceprefix=X
}
C {lab_pin.sym} 1000 1970 0 0 {name=l161 sig_type=std_logic lab=reset_n}
C {lab_pin.sym} 1000 2030 0 0 {name=l162 sig_type=std_logic lab=vss}
T {Matched to C6} 1260 1980 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 1000 2120 0 0 {name=C8
model=cparasitic
C=3f
spiceprefix=X
}
C {lab_pin.sym} 1000 2090 0 0 {name=l163 sig_type=std_logic lab=clk}
C {lab_pin.sym} 1000 2150 0 0 {name=l164 sig_type=std_logic lab=vss}
T {Strobe to seven gates} 1260 2100 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 1000 2240 0 0 {name=C9
model=cparasitic
C=1f
spiceprefix=X
}
C {lab_pin.sym} 1000 2210 0 0 {name=l165 sig_type=std_logic lab=y_n}
C {lab_pin.sym} 1000 2270 0 0 {name=l166 sig_type=std_logic lab=vss}
T {Local to the hold latch} 1260 2220 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 1000 2360 0 0 {name=C10
model=cparasitic
C=1f
spiceprefix=X
}
C {lab_pin.sym} 1000 2330 0 0 {name=l167 sig_type=std_logic lab=done_raw}
C {lab_pin.sym} 1000 2390 0 0 {name=l168 sig_type=std_logic lab=vss}
T {Local to the done gate} 1260 2340 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 1000 2480 0 0 {name=C11
model=cparasitic
C=1f
spiceprefix=X
}
C {lab_pin.sym} 1000 2450 0 0 {name=l169 sig_type=std_logic lab=done_n}
C {lab_pin.sym} 1000 2510 0 0 {name=l170 sig_type=std_logic lab=vss}
T {Local to the done gate} 1260 2460 0 0 0.25 0.25 {}
