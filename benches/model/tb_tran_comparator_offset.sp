Comparator offset from a slow input ramp
* The runner sets ramp_from, ramp_to and strobes. The first 1 decision places the offset.

.param vcm={vdd/2}
.param rsource=100k
.param cload=0.6p

* supplies
vvdda vdda 0 {vdd}
vvddd vddd 0 {vdd}
vvss vss 0 0

* integrator 2 outputs, one strobe every microsecond along the ramp
.csparam tstop={11u + strobes * 1u}
vcommon cm 0 {vcm}
vdiff diff 0 pwl(0 {ramp_from} 10u {ramp_from} {10u + strobes * 1u} {ramp_to})
esourcep sourcep cm diff 0 0.5
esourcen sourcen cm diff 0 -0.5
rsourcep sourcep inp {rsource}
rsourcen sourcen inn {rsource}
cloadp inp 0 {cload}
cloadn inn 0 {cload}

* strobe through a kit buffer, a rising edge every microsecond from 10.5 us
vstrobe strobe 0 pulse(0 {vdd} 10.5u 200p 200p 0.3u 1u)
xbclk clk strobe vddd vss sg13g2_buf_1
cclk clk 0 3f

xdut inp inn clk y done vdda vddd vss comparator
cy y 0 5f
cdone done 0 5f

* Keep reltol at 1e-6, as in the decision bench, so a decision near the offset follows the
* input and not numerical error.
.option method=gear reltol=1e-6 vntol=1e-9
.save v(clk) v(y) v(diff)

.control
tran 2n $&tstop
set wr_singlescale
set wr_vecnames
wrdata comparator_offset.txt v(clk) v(y) v(diff)
.endc
.end
