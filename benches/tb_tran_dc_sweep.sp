Whole modulator converting a DC level for 256 cycles

* trap takes about a quarter fewer time points than gear on the logic edges, with the same bits
* at tt_1p20V_27C, ss_1p08V_70C and ff_1p32V_70C (see the note on the simulation cost)
.option method=trap reltol=1e-3 trtol=1 rshunt=1e12
.include $ROOT/blocks/modulator/modulator.spice
.include $ROOT/benches/sources.inc
.include $ROOT/build/benches/clock.inc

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

* device under test first, so the kit draws its mismatch as in the model's block benches
xdut vdda vddd 0 inp inn refp refn ibias clk pd rdy dout modulator

* clock and power-down through kit buffers, outputs into the input capacitance of kit buffers
xclk clk_src 0 clock_source
xbclk clk clk_src vbench 0 sg13g2_buf_1
xpd pd_src 0 edge_source t=1u v0={vddd} v1=0
xbpd pd pd_src vbench 0 sg13g2_buf_1
* DOUT and RDY each drive the input capacitance of a kit buffer (2.26 fF, typical Liberty)
cdout dout 0 2.26f
crdy rdy 0 2.26f

.control
* RDY rises at about 94 us and the 256th bit after it falls due at 8.08 ms
save v(clk) v(dout) v(rdy) v(xdut.outbp) v(xdut.outbn) v(xdut.done) v(ip) v(in) v(xdut.sump) v(xdut.sumn) v(xdut.ena) v(xdut.enb)
tran 10n 8.125m 0 1u
set wr_singlescale
set wr_vecnames
wrdata dc_sweep.txt v(clk) v(dout) v(rdy) v(xdut.outbp) v(xdut.outbn) v(xdut.done) v(ip) v(in) v(xdut.sump) v(xdut.sumn) v(xdut.ena) v(xdut.enb)
rusage totcputime
.endc
.end
