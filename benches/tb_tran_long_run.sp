Whole modulator converting 0.3 of full scale for a long run

.option method=gear reltol=1e-3 trtol=1 rshunt=1e12
.include $ROOT/blocks/modulator/modulator.spice
.include $ROOT/benches/sources.inc
.include $ROOT/build/long_run/clock.inc

* input level, and the run length: cycles after ready (given with --at cycles=N), plus eight
.param vin_fs=0.3
.csparam tstop={(cycles + 8) * 31.25u}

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
vip ip 0 {0.25 + 0.25 * vin_fs}
vin in 0 {0.25 - 0.25 * vin_fs}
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
save v(clk) v(dout) v(rdy) v(xdut.outap) v(xdut.outan) v(xdut.outbp) v(xdut.outbn) v(xdut.sump) v(xdut.sumn)
+ v(xdut.ena) v(xdut.enb) v(ip) v(in)
tran 10n $&tstop 0 1u

* reduce to the common modes and the lower summing node before writing
let cm_a = (v(xdut.outap) + v(xdut.outan)) / 2
let cm_b = (v(xdut.outbp) + v(xdut.outbn)) / 2
let sum_low = (v(xdut.sump) + v(xdut.sumn)) / 2 - abs(v(xdut.sump) - v(xdut.sumn)) / 2
let vin_diff = v(ip) - v(in)
set wr_singlescale
set wr_vecnames
wrdata long_run.txt v(clk) v(dout) v(rdy) v(xdut.ena) v(xdut.enb) cm_a cm_b sum_low vin_diff
* totcputime prints nothing after a transient in this ngspice, so take the whole report
rusage
.endc
.end
