magic
tech ihp-sg13g2
magscale 1 2
timestamp 1798017125
use cap_A  XCaXCS1_0
transform 1 0 0 0 1 0
box -760 -760 760 760
use cap_A  XCaXCS2_0
transform 1 0 1680 0 1 0
box -760 -760 760 760
use cap_A  XCaXCR_0
transform 1 0 3360 0 1 0
box -760 -760 760 760
use cap_A  XCaXCS1_1
transform 0 -1 3360 1 0 -2000
box -760 -760 760 760
use cap_A  XCaXCS2_1
transform 1 0 1680 0 1 -2000
box -760 -760 760 760
use cap_A  XCaXCR_1
transform 1 0 0 0 1 -2000
box -760 -760 760 760
<< end >>
