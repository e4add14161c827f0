Supply currents of the whole modulator in power-down with the clock running

.option method=gear reltol=1e-3 trtol=1 klu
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

* clock running, power-down held through a kit buffer
xclk clk_src 0 clock_source
xbclk clk clk_src vbench 0 sg13g2_buf_1
xbpd pd vbench vbench 0 sg13g2_buf_1
xdut vdda vddd 0 inp inn refp refn ibias clk pd rdy dout modulator
xbdout dout_buf dout vbench 0 sg13g2_buf_1
xbrdy rdy_buf rdy vbench 0 sg13g2_buf_1

.control
save i(vdda) i(vddd)
tran 10n 160u 0 1u
* average over three cycles after two cycles of settling
meas tran i_vdda avg i(vdda) from=62.5u to=156.25u
meas tran i_vddd avg i(vddd) from=62.5u to=156.25u
let i_vdda_na = 1e9 * abs(i_vdda)
let i_vddd_na = 1e9 * abs(i_vddd)
echo "i_vdda_na = $&i_vdda_na"
echo "i_vddd_na = $&i_vddd_na"
.endc
.end
