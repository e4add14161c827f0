magic
tech ihp-sg13g2
magscale 1 2
timestamp 1798017125
<< checkpaint >>
rect 0 0 10 10
use sg13_lv_pmos_A  XM1a
timestamp 1798017125
transform 1 0 0 0 1 0
box 0 0 200 100
use sg13_lv_pmos_A  XM1b
timestamp 1798017125
transform 1 0 1000 0 1 0
box 0 0 200 100
use sg13_lv_pmos_A  XM2c
timestamp 1798017125
transform 1 0 2000 0 1 0
box 0 0 200 100
use sg13_lv_pmos_A  XM2d
timestamp 1798017125
transform -1 0 3200 0 1 0
box 0 0 200 100
<< end >>
