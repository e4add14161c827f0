Whole modulator overloaded at 1.2 of full scale, then converting 0.3 of full scale

.option method=gear reltol=1e-3 trtol=1 rshunt=1e12
.include $ROOT/blocks/modulator/modulator.spice
.include $ROOT/benches/sources.inc
.include $ROOT/build/benches/clock.inc

* input levels and timing: ready at 93.75 us, the step 1 us before the 33rd edge after it,
* then 64 cycles at the new level
.param vin_over=1.2 vin_after=0.3
.param t_step={93.75u + 32 * 31.25u - 1u}
.csparam tstop={93.75u + 96 * 31.25u + 1u}

* supplies, bias and references
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vbench vbench 0 {vddd}
vib ibn 0 {vdd}
iib ibn ibias 50n
rib ibn ibias 1g
vrp rp 0 0.5
vrn rn 0 0
rrp rp refp 1k
rrn rn refn 1k

* input: full scale is 0.5 V differential around 0.25 V
xstepp ip 0 edge_source t={t_step} v0={0.25 + 0.25 * vin_over} v1={0.25 + 0.25 * vin_after}
xstepn in 0 edge_source t={t_step} v0={0.25 - 0.25 * vin_over} v1={0.25 - 0.25 * vin_after}
rip ip inp 10k
rin in inn 10k
cip inp 0 2p
cin inn 0 2p

* clock and power-down through kit buffers
xclk clk_src 0 clock_source
xbclk clk clk_src vbench 0 sg13g2_buf_1
xpd pd_src 0 edge_source t=1u v0={vddd} v1=0
xbpd pd pd_src vbench 0 sg13g2_buf_1

* device under test, outputs into the input capacitance of kit buffers
xdut vdda vddd 0 inp inn refp refn ibias clk pd rdy dout modulator
* DOUT and RDY each drive the input capacitance of a kit buffer (2.26 fF, typical Liberty)
cdout dout 0 2.26f
crdy rdy 0 2.26f

.control
* The probes name nets of the extracted core (xamp_zap); its schematic calls them xamp.zap.
save v(clk) v(dout) v(rdy) v(ip) v(in) v(xdut.sump) v(xdut.sumn)
+ v(xdut.xop.xamp_zap) v(xdut.xop.xamp_zan) v(xdut.xop.xamp_zbp) v(xdut.xop.xamp_zbn)
+ v(xdut.xop.xamp_o1p) v(xdut.xop.xamp_o1n) v(xdut.outap) v(xdut.outan) v(xdut.outbp) v(xdut.outbn)
tran 10n $&tstop 0 200n
set wr_singlescale
set wr_vecnames
wrdata overload.txt v(clk) v(dout) v(rdy) v(ip) v(in) v(xdut.sump) v(xdut.sumn)
+ v(xdut.xop.xamp_zap) v(xdut.xop.xamp_zan) v(xdut.xop.xamp_zbp) v(xdut.xop.xamp_zbn)
+ v(xdut.xop.xamp_o1p) v(xdut.xop.xamp_o1n) v(xdut.outap) v(xdut.outan) v(xdut.outbp) v(xdut.outbn)
rusage
.endc
.end
