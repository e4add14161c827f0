Wake-up of the whole modulator from power-on, two clock alignments

.option method=gear reltol=1e-3 trtol=1 rshunt=1e12
.include $ROOT/blocks/modulator/modulator.spice
.include $ROOT/benches/sources.inc
.include $ROOT/build/benches/clock.inc

* supplies rise from 0 V with power-down held
xvdda vdda 0 supply_ramp level={vdd}
xvddd vddd 0 supply_ramp level={vddd}
xvbench vbench 0 supply_ramp level={vddd}
vib ibn 0 {vdd}
iib1 ibn ibias1 50n
rib1 ibn ibias1 1g
iib2 ibn ibias2 50n
rib2 ibn ibias2 1g
vrp rp 0 0.5
vrn rn 0 0
rrp rp refp 1k
rrn rn refn 1k
vip ip 0 0.325
vin in 0 0.175
rip ip inp 10k
rin in inn 10k
cip inp 0 2p
cin inn 0 2p

* clock, and power-down released 0.5 us after an edge (1) and 0.5 us before one (2)
xclk clk_src 0 clock_source
xbclk clk clk_src vbench 0 sg13g2_buf_1
xpd1 pd1_src 0 edge_source t=94.25u v0={vddd} v1=0
xbpd1 pd1 pd1_src vbench 0 sg13g2_buf_1
xpd2 pd2_src 0 edge_source t=124.5u v0={vddd} v1=0
xbpd2 pd2 pd2_src vbench 0 sg13g2_buf_1

* two modulators sharing supplies, references and input
xdut1 vdda vddd 0 inp inn refp refn ibias1 clk pd1 rdy1 dout1 modulator
xdut2 vdda vddd 0 inp inn refp refn ibias2 clk pd2 rdy2 dout2 modulator
xbrdy1 rdy1_buf rdy1 vbench 0 sg13g2_buf_1
xbrdy2 rdy2_buf rdy2 vbench 0 sg13g2_buf_1
xbdout1 dout1_buf dout1 vbench 0 sg13g2_buf_1
xbdout2 dout2_buf dout2 vbench 0 sg13g2_buf_1

* bias monitor: one unit of the tail mirror, copying xdut2's first-stage bias
vmon mon 0 0
xmon mon xdut2.vbp1 vdda vdda sg13_lv_pmos w=1u l=2u ng=1 m=1

.control
save v(clk) v(pd1) v(pd2) v(rdy1) v(rdy2) i(vmon) v(xdut2.outap) v(xdut2.outan) v(xdut2.outbp) v(xdut2.outbn) v(vdda) v(xdut1.xop.ctla) v(xdut1.xop.ctlb) v(xdut2.xop.ctla) v(xdut2.xop.ctlb)
tran 10n 1.45m 0 1u
set wr_singlescale
set wr_vecnames
wrdata wakeup.txt v(clk) v(pd1) v(pd2) v(rdy1) v(rdy2) i(vmon) v(xdut2.outap) v(xdut2.outan) v(xdut2.outbp) v(xdut2.outbn) v(vdda) v(xdut1.xop.ctla) v(xdut1.xop.ctlb) v(xdut2.xop.ctla) v(xdut2.xop.ctlb)
.endc
.end
