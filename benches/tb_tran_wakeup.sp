Wake-up of the whole modulator from power-on, at one clock alignment
* compose.py runs it once for each alignment (--each): release sets when power-down falls and
* stop the end of the run; late = 1 marks the release just after a clock edge, whose run only
* needs to reach RDY, and late = 0 the one just before an edge, which runs 40 cycles past RDY.

.option method=gear reltol=1e-3 trtol=1 rshunt=1e12
.include $ROOT/blocks/modulator/modulator.spice
.include $ROOT/benches/sources.inc
.include $ROOT/build/benches/clock.inc

* supplies rise from 0 V with power-down held
xvdda vdda 0 supply_ramp level={vdd}
xvddd vddd 0 supply_ramp level={vddd}
xvbench vbench 0 supply_ramp level={vddd}
vib ibn 0 {vdd}
iib ibn ibias 50n
rib ibn ibias 1g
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

* clock, and power-down released at {release}: 94.25 us is 0.5 us after an edge, 124.5 us
* 0.5 us before one
xclk clk_src 0 clock_source
xbclk clk clk_src vbench 0 sg13g2_buf_1
xpd pd_src 0 edge_source t={release} v0={vddd} v1=0
xbpd pd pd_src vbench 0 sg13g2_buf_1

* the modulator and the load that its outputs drive
xdut vdda vddd 0 inp inn refp refn ibias clk pd rdy dout modulator
* DOUT and RDY each drive the input capacitance of a kit buffer (2.26 fF, typical Liberty)
crdy rdy 0 2.26f
cdout dout 0 2.26f

* bias monitor: one unit of the tail mirror, copying the first-stage bias
vmon mon 0 0
xmon mon xdut.vbp1 vdda vdda sg13_lv_pmos w=1u l=2u ng=1 m=1

.csparam stop={stop}
.csparam late={late}

.control
save v(clk) v(pd) v(rdy) i(vmon) v(xdut.outap) v(xdut.outan) v(xdut.outbp) v(xdut.outbn) v(vdda) v(xdut.xop.ctla) v(xdut.xop.ctlb)
tran 10n $&stop 0 1u
set wr_singlescale
set wr_vecnames
if $&late > 0
  wrdata wakeup_late.txt v(clk) v(pd) v(rdy) v(vdda) v(xdut.xop.ctla) v(xdut.xop.ctlb)
else
  wrdata wakeup.txt v(clk) v(pd) v(rdy) i(vmon) v(xdut.outap) v(xdut.outan) v(xdut.outbp) v(xdut.outbn) v(vdda) v(xdut.xop.ctla) v(xdut.xop.ctlb)
end
.endc
.end
