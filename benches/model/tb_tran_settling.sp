Settling of each output pair with the largest charge packet, blocks in the modulator's order

.option method=gear reltol=1e-3 trtol=1 rshunt=1e12
.include $ROOT/benches/sources.inc
.include $ROOT/build/benches/clock.inc

* supplies, bias and references
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vbench vbench 0 {vddd}
vib ibn 0 {vdd}
iib ibn ibias 50n
rib ibn ibias 1g
ven en 0 {vddd}
vrp rp 0 0.5
vrn rn 0 0
rrp rp refp 1k
rrn rn refn 1k

* input at positive full scale, y held at 0, so integrator 1 takes a1 (x - y) = 1
vip ip 0 0.5
vin in 0 0
rip ip inp 10k
rin in inn 10k
cip inp 0 2p
cin inn 0 2p
vy y 0 0

* run from the first edge, reset for one cycle
xrun run 0 edge_source t=30u v0=0 v1={vddd}
* reset falls and RDY rises 2 ns after the clock edge, as the sequencer's flop drives them,
* so both come before the comparator's first done and phase 1 takes its packet from its start
xrst rst 0 edge_source t=62.502u v0={vddd} v1=0
xrdy rdy 0 edge_source t=62.502u v0=0 v1={vddd}

* blocks of the whole circuit in its order, as far as the phase generator
* The sources above stand in for the sequencer, which comes last in the whole circuit.
xcmp outbp outbn strobe ydec done vdda vddd 0 comparator
xop sump sumn outap outan outbp outbn ena ena_b mza enb enb_b mzb vbp1 vbp2 vdda 0 opamp_core
xi1 inp inn refp refn sump sumn outap outan p1 p1s enb p2 p1y p1yb eq1 vrst 0 integrator1
xi2 outap outan sump sumn outbp outbn refp refn p1 ena p2 p2s p2y p2yb enb eq2 vrst vdda 0 integrator2
xbias ibias en rdy vbp1 vbp2 vrst vdda 0 bias
xpg clk run rst done y strobe p1 p1s mza ena ena_b p1y p1yb p2 p2s mzb enb enb_b p2y p2yb eq1 eq2 yd vddd 0 phasegen

* clock through the bench's kit buffer
xclk clk_src 0 clock_source
.include $ROOT/benches/model/bench_cells.inc

.control
save v(clk) v(ena) v(enb) v(outap) v(outan) v(outbp) v(outbn)
tran 10n 96u 0 100n
set wr_singlescale
set wr_vecnames
wrdata settling.txt v(clk) v(ena) v(enb) v(outap) v(outan) v(outbp) v(outbn)
.endc
.end
