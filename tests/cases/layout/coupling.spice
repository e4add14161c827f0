* opamp_core, extracted by Magic
.subckt opamp_core vinp vinn outap outan vdda vss
X0 xamp_o1p vinp xamp_tail vdda sg13_lv_pmos w=2u l=2u
X1 xamp_o1n vinn xamp_tail vdda sg13_lv_pmos w=2u l=2u
C0 xamp_tail xamp_o1p 0.40f
C1 xamp_tail xamp_o1n 0.25f
C2 xamp_tail xamp_o1n 0.05f
C3 outap xamp_o1p 2.0e-15
C4 outan xamp_o1n 1.4e-15
C5 outan xamp_o1p 0.3e-15
C6 outap xamp_o1n
+ 0.3e-15
C7 vss xamp_o1p 40f
C8 vss xamp_o1n 20f
C9 xamp_o1p xamp_o1n 1.5f
C10 xamp_zap outap 5f
C11 xamp_zan outan 5.05f
C12 xamp_zbp ctl 900a
C13 xamp_zbn ctl 1f
.ends opamp_core
