Open-loop gain and summing-node noise of one output pair with its integrator
* The loop is closed through the integrator; vtp and vtn only mark the opamp inputs.
* pair_b = 0 holds the phase 1 levels (pair A on), pair_b = 1 the phase 2 levels (pair B on). Each
* pair runs in its own deck, so that each finds its own operating point from the start.

* Lower gmin than the default 1e-12 S, as in the DC benches: with it, Newton failed on some
* mismatch samples and the operating point came from the transient fallback.
.option method=gear reltol=1e-4 rshunt=1e12 gmin=1e-15

* supplies, bias and references
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vbench vbench 0 {vddd}
vhalf half 0 {vdd/2}
vib ibn 0 {vdd}
iib ibn ibias 50n
rib ibn ibias 1g
ven en 0 {vddd}
vrp refp 0 0.5
vrn refn 0 0
vip inp 0 0.25
vin inn 0 0.25

* blocks of the whole circuit in its order, as far as the bias
* Sources below hold the phases in place of the phase generator and the sequencer, which come
* later in the whole circuit and so draw nothing that these blocks take.
xcmp outbp outbn strobe y done vdda vddd 0 comparator
xop vinp vinn outap outan outbp outbn ena ena_b mza enb enb_b mzb vbp1 vbp2 vdda 0 opamp_core
xi1 inp inn refp refn sump sumn outap outan p1 p1 enb p2 p1y p1yb eq vrst 0 integrator1
xi2 outap outan sump sumn outbp outbn refp refn p1 ena p2 p2 p2y p2yb enb eq vrst vdda 0 integrator2
xbias ibias en en vbp1 vbp2 vrst vdda 0 bias

* bench cells, idle here
vclk clk_src 0 0
.include $ROOT/benches/model/bench_cells.inc

* phase levels of the pair that is on; the control section reads pair_b too
.csparam pair_b={pair_b}
vp1 p1 0 {vddd * (1 - pair_b)}
vena ena 0 {vddd * (1 - pair_b)}
vena_b ena_b 0 {vddd * pair_b}
vmza mza 0 {vddd * (1 - pair_b)}
vp1y p1y 0 {vddd * (1 - pair_b)}
vp1yb p1yb 0 0
vp2 p2 0 {vddd * pair_b}
venb enb 0 {vddd * pair_b}
venb_b enb_b 0 {vddd * (1 - pair_b)}
vmzb mzb 0 {vddd * pair_b}
vp2y p2y 0 {vddd * pair_b}
vp2yb p2yb 0 0
veq eq 0 0
vstrobe strobe 0 0

* loop break at the opamp inputs
vtp vinp sump dc 0 ac 0.5
vtn vinn sumn dc 0 ac -0.5

* DC paths of the bench: 1 kH and 1 MOhm with the vdda/2 level shift of the integrating caps,
* because the input pair's gate current would lift the summing nodes through any resistor slow
* enough, and 1 GOhm from the outputs to each CMFB control node, which has no port and is
* reached by net name. All are over 1000 times slower than the loop. The level shifts follow
* the bias nodes, so that the operating point already has them; the off pair's paths stay open
* (1e15 Ohm).
elap outap fap half 0 1
lfap fap gap 1k
rfap gap sumn {1e6 + pair_b * (1e15 - 1e6)}
elan outan fan half 0 1
lfan fan gan 1k
rfan gan sump {1e6 + pair_b * (1e15 - 1e6)}
elbp outbp fbp half 0 1
lfbp fbp gbp 1k
rfbp gbp sumn {1e15 - pair_b * (1e15 - 1e6)}
elbn outbn fbn half 0 1
lfbn fbn gbn 1k
rfbn gbn sump {1e15 - pair_b * (1e15 - 1e6)}
ecap outap cap half vbp2 1
rcap cap xop.ctla {1e9 + pair_b * (1e15 - 1e9)}
ecan outan can half vbp2 1
rcan can xop.ctla {1e9 + pair_b * (1e15 - 1e9)}
ecbp outbp cbp half vbp2 1
rcbp cbp xop.ctlb {1e15 - pair_b * (1e15 - 1e9)}
ecbn outbn cbn half vbp2 1
rcbn cbn xop.ctlb {1e15 - pair_b * (1e15 - 1e9)}

* DC paths from each Miller plate to its first-stage output, reached by the drawn core's net
* names. The off pair's plates float behind their open nulling devices, and without a path
* Newton found no operating point for the other pair at ss_1p08V_0C.
rzap xop.xamp_zap xop.xamp_o1p 1e13
rzbp xop.xamp_zbp xop.xamp_o1p 1e13
rzan xop.xamp_zan xop.xamp_o1n 1e13
rzbn xop.xamp_zbn xop.xamp_o1n 1e13

* 1 GOhm from each footer source to VSS, as in the loop benches
rsa xop.xamp_sa 0 1g
rsb xop.xamp_sb 0 1g

.control
op

* Open the bench's DC paths above a fraction of a hertz. An inductor is a short at DC, so the
* operating point stays, while 1 MOhm on the outputs would load the gain at 1 Hz.
alter lfap = 1e12
alter lfan = 1e12
alter lfbp = 1e12
alter lfbn = 1e12

* gain at 1 Hz from the outputs of the pair that is on, then the noise of the summing nodes
ac lin 1 1 1
let gain_a = mag((v(outap) - v(outan)) / (v(vinp) - v(vinn)))
let gain_b = mag((v(outbp) - v(outbn)) / (v(vinp) - v(vinn)))
let gain_db = db(gain_a * (1 - pair_b) + gain_b * pair_b)
echo "gain_db = $&gain_db"
noise v(sump, sumn) vtp dec 20 1 100meg
setplot noise1
set wr_singlescale
set wr_vecnames
wrdata noise.txt onoise_spectrum
.endc
.end
