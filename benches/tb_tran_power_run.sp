Supply power of the whole modulator converting 0.3 of full scale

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

* clock and power-down through kit buffers
xclk clk_src 0 clock_source
xbclk clk clk_src vbench 0 sg13g2_buf_1
xpd pd_src 0 edge_source t=1u v0={vddd} v1=0
xbpd pd pd_src vbench 0 sg13g2_buf_1
xdut vdda vddd 0 inp inn refp refn ibias clk pd rdy dout modulator
* DOUT and RDY each drive the input capacitance of a kit buffer (2.26 fF, typical Liberty)
cdout dout 0 2.26f
crdy rdy 0 2.26f

.control
save i(vdda) i(vddd) i(vrp) v(vdda) v(vddd) v(refp)
tran 10n 720u 0 1u
* average over 16 cycles, from four cycles after ready
meas tran i_vdda avg i(vdda) from=218.75u to=718.75u
meas tran i_vddd avg i(vddd) from=218.75u to=718.75u
meas tran i_vrp avg i(vrp) from=218.75u to=718.75u
let p_vdda_uw = -1e6 * i_vdda * v(vdda)[0]
let p_vddd_uw = -1e6 * i_vddd * v(vddd)[0]
let p_ref_uw = -1e6 * i_vrp * 0.5
let p_bias_uw = 1e6 * 50e-9 * v(vdda)[0]
let p_total_uw = p_vdda_uw + p_vddd_uw + p_ref_uw + p_bias_uw
echo "p_vdda_uw = $&p_vdda_uw"
echo "p_vddd_uw = $&p_vddd_uw"
echo "p_ref_uw = $&p_ref_uw"
echo "p_bias_uw = $&p_bias_uw"
echo "p_total_uw = $&p_total_uw"
.endc
.end
