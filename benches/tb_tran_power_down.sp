Supply currents of the whole modulator in power-down entered from conversion
* Power-down is asserted twice, 5 us into phase 1 and 5 us into phase 2 of a conversion, and
* the current is averaged over two whole cycles from about three cycles after each entry.

.option method=gear reltol=1e-3 trtol=1 rshunt=1e12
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
vip ip 0 0.325
vin in 0 0.175
rip ip inp 10k
rin in inn 10k
cip inp 0 2p
cin inn 0 2p

* power-down: released at 1 us, entered in phase 1 at 161.25 us, released at 320 us,
* entered in phase 2 at 489.375 us
xpdr1 pd_r1 0 edge_source t=1u v0={vddd} v1=0
xpde1 pd_e1 0 edge_source t=161.25u v0=0 v1={vddd}
xpdr2 pd_r2 0 edge_source t=320u v0=0 v1={-vddd}
xpde2 pd_e2 0 edge_source t=489.375u v0=0 v1={vddd}
bpd pd_src 0 v=v(pd_r1)+v(pd_e1)+v(pd_r2)+v(pd_e2)

* clock and power-down through kit buffers
xclk clk_src 0 clock_source
xbclk clk clk_src vbench 0 sg13g2_buf_1
xbpd pd pd_src vbench 0 sg13g2_buf_1
xdut vdda vddd 0 inp inn refp refn ibias clk pd rdy dout modulator
* DOUT and RDY each drive the input capacitance of a kit buffer (2.26 fF, typical Liberty)
cdout dout 0 2.26f
crdy rdy 0 2.26f

.control
save i(vdda) i(vddd) v(clk) v(pd) v(rdy)
tran 10n 626u 0 200n

* check each entry: converting before, in the intended phase
meas tran rdy_1 find v(rdy) at=160u
meas tran clk_1 find v(clk) at=161.25u
meas tran rdy_2 find v(rdy) at=488u
meas tran clk_2 find v(clk) at=489.375u
let half = vecmax(v(clk)) / 2
let entries_ok = (rdy_1 gt half) * (clk_1 gt half) * (rdy_2 gt half) * (clk_2 lt half)
echo "pd_entries_ok = $&entries_ok"

* average over two whole cycles after each entry has settled
meas tran i_vdda_1 avg i(vdda) from=250u to=312.5u
meas tran i_vddd_1 avg i(vddd) from=250u to=312.5u
meas tran i_vdda_2 avg i(vdda) from=562.5u to=625u
meas tran i_vddd_2 avg i(vddd) from=562.5u to=625u
let i_vdda_phase1_na = 1e9 * abs(i_vdda_1)
let i_vdda_phase2_na = 1e9 * abs(i_vdda_2)
let i_vddd_phase1_na = 1e9 * abs(i_vddd_1)
let i_vddd_phase2_na = 1e9 * abs(i_vddd_2)
echo "i_vdda_phase1_na = $&i_vdda_phase1_na"
echo "i_vdda_phase2_na = $&i_vdda_phase2_na"
echo "i_vddd_phase1_na = $&i_vddd_phase1_na"
echo "i_vddd_phase2_na = $&i_vddd_phase2_na"

* take the worse entry
let i_vdda_na = i_vdda_phase1_na * (i_vdda_phase1_na ge i_vdda_phase2_na) + i_vdda_phase2_na * (i_vdda_phase2_na gt i_vdda_phase1_na)
let i_vddd_na = i_vddd_phase1_na * (i_vddd_phase1_na ge i_vddd_phase2_na) + i_vddd_phase2_na * (i_vddd_phase2_na gt i_vddd_phase1_na)
echo "i_vdda_na = $&i_vdda_na"
echo "i_vddd_na = $&i_vddd_na"

* keep the trace for the design note
set wr_singlescale
set wr_vecnames
wrdata power_down.txt i(vdda) i(vddd) v(clk) v(pd) v(rdy)
.endc
.end
