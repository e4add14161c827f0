Whole modulator converting a sine for the model comparison

.option method=gear reltol=1e-3 trtol=1 rshunt=1e12
.include $ROOT/blocks/modulator/modulator.spice
.include $ROOT/benches/sources.inc
.include $ROOT/build/sine_run/clock.inc

* input level and frequency, and the run length: cycles after ready (given with --at cycles=N), plus eight
.param amplitude_fs=0.595662
.param f_tone=93.75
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

* input: full scale is 0.5 V differential around 0.25 V, zero phase at t = 0
vip ipx 0 sin(0.25 {0.25 * amplitude_fs} {f_tone})
vin inx 0 sin(0.25 {-0.25 * amplitude_fs} {f_tone})
* the model's input noise of integrator 1 in series, half on each side (run_sine.py writes it)
.include input_noise.inc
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
save v(clk) v(dout) v(rdy) v(xdut.outap) v(xdut.outan) v(xdut.outbp) v(xdut.outbn) v(xdut.ena) v(xdut.enb)
+ v(ip) v(in)
tran 10n $&tstop 0 200n

* reduce to the differential states and input before writing
let v1 = v(xdut.outap) - v(xdut.outan)
let v2 = v(xdut.outbp) - v(xdut.outbn)
let vin_diff = v(ip) - v(in)
set wr_singlescale
set wr_vecnames
wrdata sine_run.txt v(clk) v(dout) v(rdy) v(xdut.ena) v(xdut.enb) v1 v2 vin_diff
rusage
.endc
.end
