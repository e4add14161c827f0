v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Phase generator and y_d register} 0 -260 0 0 0.6 0.6 {}
C {ipin.sym} -300 0 0 0 {name=p1 lab=clk}
C {ipin.sym} -300 30 0 0 {name=p2 lab=run}
C {ipin.sym} -300 60 0 0 {name=p3 lab=rst}
C {ipin.sym} -300 90 0 0 {name=p4 lab=done}
C {ipin.sym} -300 120 0 0 {name=p5 lab=y}
C {opin.sym} -300 150 0 0 {name=p6 lab=strobe}
C {opin.sym} -300 180 0 0 {name=p7 lab=p1}
C {opin.sym} -300 210 0 0 {name=p8 lab=p1s}
C {opin.sym} -300 240 0 0 {name=p9 lab=mza}
C {opin.sym} -300 270 0 0 {name=p10 lab=ena}
C {opin.sym} -300 300 0 0 {name=p11 lab=ena_b}
C {opin.sym} -300 330 0 0 {name=p12 lab=p1y}
C {opin.sym} -300 360 0 0 {name=p13 lab=p1yb}
C {opin.sym} -300 390 0 0 {name=p14 lab=p2}
C {opin.sym} -300 420 0 0 {name=p15 lab=p2s}
C {opin.sym} -300 450 0 0 {name=p16 lab=mzb}
C {opin.sym} -300 480 0 0 {name=p17 lab=enb}
C {opin.sym} -300 510 0 0 {name=p18 lab=enb_b}
C {opin.sym} -300 540 0 0 {name=p19 lab=p2y}
C {opin.sym} -300 570 0 0 {name=p20 lab=p2yb}
C {opin.sym} -300 600 0 0 {name=p21 lab=eq1}
C {opin.sym} -300 630 0 0 {name=p22 lab=eq2}
C {opin.sym} -300 660 0 0 {name=p23 lab=yd}
C {iopin.sym} -300 690 0 0 {name=p24 lab=vdd}
C {iopin.sym} -300 720 0 0 {name=p25 lab=vss}
C {sg13g2_stdcells/sg13g2_and2_1.sym} 100 100 0 0 {name=x1 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 40 80 0 0 {name=l1 lab=clk}
C {lab_pin.sym} 40 120 0 0 {name=l2 lab=run}
C {lab_pin.sym} 160 100 0 1 {name=l3 lab=strobe}
T {comparator strobe, idle while stopped} 210 140 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 620 100 0 0 {name=x2 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 580 100 0 0 {name=l4 lab=run}
C {lab_pin.sym} 660 100 0 1 {name=l5 lab=run_b}
T {stop term for phase 2} 690 140 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nor3_1.sym} 1140 100 0 0 {name=x3 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 1080 60 0 0 {name=l6 lab=done}
C {lab_pin.sym} 1080 100 0 0 {name=l7 lab=ena}
C {lab_pin.sym} 1080 140 0 0 {name=l8 lab=run_b}
C {lab_pin.sym} 1200 100 0 1 {name=l9 lab=p2}
T {phase 2 ends on done, starts after pair A is off} 1250 140 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dlygate4sd3_1.sym} 1660 100 0 0 {name=x4 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 1620 100 0 0 {name=l10 lab=p2}
C {lab_pin.sym} 1700 100 0 1 {name=l11 lab=d2}
T {one delay cell sets the order within a phase edge} 1730 140 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_or2_1.sym} 100 260 0 0 {name=x5 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 40 240 0 0 {name=l12 lab=p2}
C {lab_pin.sym} 40 280 0 0 {name=l13 lab=d2}
C {lab_pin.sym} 160 260 0 1 {name=l14 lab=enb}
T {pair B falls after the summing switches} 210 300 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_and2_1.sym} 620 260 0 0 {name=x6 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 560 240 0 0 {name=l15 lab=p2}
C {lab_pin.sym} 560 280 0 0 {name=l16 lab=d2}
C {lab_pin.sym} 680 260 0 1 {name=l17 lab=mzb}
T {Miller switch B closes after pair B is on} 730 300 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nor2b_1.sym} 1140 260 0 0 {name=x7 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 1080 240 0 0 {name=l18 lab=enb}
C {lab_pin.sym} 1080 280 0 0 {name=l19 lab=done}
C {lab_pin.sym} 1200 260 0 1 {name=l20 lab=p1}
T {phase 1 waits for pair B off and y_d loaded} 1250 300 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dlygate4sd3_1.sym} 1660 260 0 0 {name=x8 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 1620 260 0 0 {name=l21 lab=p1}
C {lab_pin.sym} 1700 260 0 1 {name=l22 lab=d1}
T {one delay cell sets the order within a phase edge} 1730 300 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_or2_1.sym} 100 420 0 0 {name=x9 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 40 400 0 0 {name=l23 lab=p1}
C {lab_pin.sym} 40 440 0 0 {name=l24 lab=d1}
C {lab_pin.sym} 160 420 0 1 {name=l25 lab=ena}
T {pair A falls after the summing switches} 210 460 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_and2_1.sym} 620 420 0 0 {name=x10 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 560 400 0 0 {name=l26 lab=p1}
C {lab_pin.sym} 560 440 0 0 {name=l27 lab=d1}
C {lab_pin.sym} 680 420 0 1 {name=l28 lab=mza}
T {Miller switch A closes after pair A is on} 730 460 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1140 420 0 0 {name=x11 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 1100 420 0 0 {name=l29 lab=ena}
C {lab_pin.sym} 1180 420 0 1 {name=l30 lab=ena_b}
T {pair A hold} 1210 460 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1660 420 0 0 {name=x12 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 1620 420 0 0 {name=l31 lab=enb}
C {lab_pin.sym} 1700 420 0 1 {name=l32 lab=enb_b}
T {pair B hold} 1730 460 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 100 580 0 0 {name=x13 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 60 580 0 0 {name=l33 lab=p2}
C {lab_pin.sym} 140 580 0 1 {name=l34 lab=load}
T {loads y_d once integrator 2 is isolated} 170 620 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 620 580 0 0 {name=x14 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 530 560 0 0 {name=l35 lab=load}
C {lab_pin.sym} 530 580 0 0 {name=l36 lab=y}
C {lab_pin.sym} 530 600 0 0 {name=l37 lab=run}
C {lab_pin.sym} 710 560 0 1 {name=l38 lab=yd}
C {lab_pin.sym} 710 580 0 1 {name=l39 lab=yd_b}
T {y_d drives both DACs and DOUT} 730 620 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_and2_1.sym} 1140 580 0 0 {name=x15 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 1080 560 0 0 {name=l40 lab=ena}
C {lab_pin.sym} 1080 600 0 0 {name=l41 lab=yd}
C {lab_pin.sym} 1200 580 0 1 {name=l42 lab=p1y}
T {DAC 1 select} 1250 620 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_and2_1.sym} 1660 580 0 0 {name=x16 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 1600 560 0 0 {name=l43 lab=ena}
C {lab_pin.sym} 1600 600 0 0 {name=l44 lab=yd_b}
C {lab_pin.sym} 1720 580 0 1 {name=l45 lab=p1yb}
T {DAC 1 select} 1770 620 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_and2_1.sym} 100 740 0 0 {name=x17 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 40 720 0 0 {name=l46 lab=p2}
C {lab_pin.sym} 40 760 0 0 {name=l47 lab=yd}
C {lab_pin.sym} 160 740 0 1 {name=l48 lab=p2y}
T {DAC 2 select opens with the summing switches} 210 780 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_and2_1.sym} 620 740 0 0 {name=x18 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 560 720 0 0 {name=l49 lab=p2}
C {lab_pin.sym} 560 760 0 0 {name=l50 lab=yd_b}
C {lab_pin.sym} 680 740 0 1 {name=l51 lab=p2yb}
T {DAC 2 select opens with the summing switches} 730 780 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_and2_1.sym} 1140 740 0 0 {name=x19 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 1080 720 0 0 {name=l52 lab=rst}
C {lab_pin.sym} 1080 760 0 0 {name=l53 lab=ena_b}
C {lab_pin.sym} 1200 740 0 1 {name=l54 lab=eq1}
T {integrator 1 equalized in its off phase} 1250 780 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_and2_1.sym} 1660 740 0 0 {name=x20 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 1600 720 0 0 {name=l55 lab=rst}
C {lab_pin.sym} 1600 760 0 0 {name=l56 lab=enb_b}
C {lab_pin.sym} 1720 740 0 1 {name=l57 lab=eq2}
T {integrator 2 equalized in its off phase} 1770 780 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 100 900 0 0 {name=CW1 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 100 870 0 0 {name=l58 lab=strobe}
C {lab_pin.sym} 100 930 0 0 {name=l59 lab=vss}
T {wiring to the comparator} 170 940 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 620 900 0 0 {name=CW2 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 620 870 0 0 {name=l60 lab=p1}
C {lab_pin.sym} 620 930 0 0 {name=l61 lab=vss}
T {wiring to both integrators} 690 940 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1140 900 0 0 {name=CW3 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1140 870 0 0 {name=l62 lab=p2}
C {lab_pin.sym} 1140 930 0 0 {name=l63 lab=vss}
T {wiring to both integrators} 1210 940 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1660 900 0 0 {name=CW4 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1660 870 0 0 {name=l64 lab=ena}
C {lab_pin.sym} 1660 930 0 0 {name=l65 lab=vss}
T {wiring to pair A and its CMFB} 1730 940 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 100 1060 0 0 {name=CW5 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 100 1030 0 0 {name=l66 lab=enb}
C {lab_pin.sym} 100 1090 0 0 {name=l67 lab=vss}
T {wiring to pair B and its CMFB} 170 1100 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 620 1060 0 0 {name=CW6 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 620 1030 0 0 {name=l68 lab=yd}
C {lab_pin.sym} 620 1090 0 0 {name=l69 lab=vss}
T {wiring to the output pin} 690 1100 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nor2b_1.sym} 1140 1060 0 0 {name=x21 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 1080 1040 0 0 {name=l70 lab=rst}
C {lab_pin.sym} 1080 1080 0 0 {name=l71 lab=p1}
C {lab_pin.sym} 1200 1060 0 1 {name=l72 lab=p1s}
T {integrator 1 takes no charge packet during reset} 1250 1100 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nor2b_1.sym} 1660 1060 0 0 {name=x22 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 1600 1040 0 0 {name=l73 lab=rst}
C {lab_pin.sym} 1600 1080 0 0 {name=l74 lab=p2}
C {lab_pin.sym} 1720 1060 0 1 {name=l75 lab=p2s}
T {integrator 2 takes no charge packet during reset} 1770 1100 0 0 0.2 0.2 {}
