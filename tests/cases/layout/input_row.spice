* opamp_core, extracted by Magic
.subckt opamp_core vinp vinn vdda vss
X0 o1p vinp tail vdda sg13_lv_pmos ad=0.5p pd=3u as=0.5p ps=3u w=2u l=2u
X1 tail vinn o1n vdda sg13_lv_pmos ad=0.5p pd=3u as=0.5p ps=3u w=2u l=2u
X2 o1n vinn tail vdda sg13_lv_pmos ad=0.5p pd=3u as=0.5p ps=3u w=2u l=2u
X3 tail vinp o1p vdda sg13_lv_pmos ad=0.5p pd=3u as=0.5p ps=3u w=2u l=2u
X4 vss ena dantenna l=0.45u w=0.45u
C0 o1p vss 1f
.ends opamp_core
