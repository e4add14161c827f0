Differential loop gain of each output pair with its integrator
* The opamp_core netlist is instantiated as its opamp and two CMFBs so that the
* control nodes get the bench's DC paths. Loop broken at the opamp inputs.

.option method=gear reltol=1e-4 rshunt=1e12

* supplies and bias
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vhalf half 0 {vdd/2}
vib ibn 0 {vdd}
iib ibn ibias 50n
rib ibn ibias 1g
ven en 0 {vddd}
xbias ibias en vbp1 vbp2 vdda 0 bias

* references and input, held in the sampling state
vrp refp 0 0.5
vrn refn 0 0
vip inp 0 0.25
vin inn 0 0.25

* phase levels: pair A on (phase 1), changed by alter for pair B
vp1 p1 0 {vddd}
vena ena 0 {vddd}
vena_b ena_b 0 0
vmza mza 0 {vddd}
vp1y p1y 0 {vddd}
vp1yb p1yb 0 0
vp2 p2 0 0
venb enb 0 0
venb_b enb_b 0 {vddd}
vmzb mzb 0 0
vp2y p2y 0 0
vp2yb p2yb 0 0
veq eq 0 0
vstrobe strobe 0 0

* device under test
xamp vinp vinn outap outan outbp outbn ctla ctlb ena ena_b mza enb enb_b mzb vbp1 vdda 0 opamp
xcma outap outan ctla ena ena_b vbp2 vdda 0 cmfb
xcmb outbp outbn ctlb enb enb_b vbp2 vdda 0 cmfb

* integrators and comparator as loads
xi1 inp inn refp refn sump sumn outap outan p1 enb p2 p1y p1yb eq 0 integrator1
xi2 outap outan sump sumn outbp outbn refp refn p1 ena p2 p2y p2yb enb eq vdda 0 integrator2
xcmp outbp outbn strobe y done vdda vddd 0 comparator

* loop break at the opamp inputs
vtp vinp sump dc 0 ac 0.5
vtn vinn sumn dc 0 ac -0.5

* DC paths of the bench: 1 kH and 1 MOhm with the vdda/2 level shift of the
* integrating caps, because the input pair's gate leakage (about 0.4 nA) would
* lift the summing nodes through any resistor slow enough; 1 GOhm from the
* outputs to each control node. Both are over 1000 times slower than the loop.
vlap outap fap 0
lfap fap gap 1k
rfap gap sumn 1meg
vlan outan fan 0
lfan fan gan 1k
rfan gan sump 1meg
vlbp outbp fbp 0
lfbp fbp gbp 1k
rfbp gbp sumn 1e15
vlbn outbn fbn 0
lfbn fbn gbn 1k
rfbn gbn sump 1e15
vcap outap cap 0
rcap cap ctla 1g
vcan outan can 0
rcan can ctla 1g
vcbp outbp cbp 0
rcbp cbp ctlb 1e15
vcbn outbn cbn 0
rcbn cbn ctlb 1e15

.control
* pair A: level shifts from the bias found by a first operating point
op
let high = v(vddd)
let shift = v(half)
let cmshift = v(half) - v(vbp2)
set high = "$&high"
set shift = "$&shift"
set cmshift = "$&cmshift"
alter vlap dc = $shift
alter vlan dc = $shift
alter vcap dc = $cmshift
alter vcan dc = $cmshift
op
let cm = (v(outap) + v(outan)) / 2
let diff_mv = 1000 * abs(v(outap) - v(outan))
let opok = (cm gt 0.3) * (cm lt v(vdda) - 0.3) * (diff_mv lt 300)
echo "op_cm_a_v = $&cm"
echo "op_diff_a_mv = $&diff_mv"
set okflag = "$&opok"
ac dec 40 10 100meg
let loop = -(v(sump) - v(sumn)) / (v(vinp) - v(vinn))
let mag = db(loop)
let phase = 180 * cph(loop) / pi
meas ac fc when mag=0
meas ac crossing find phase when mag=0
let fc_a_khz = fc / 1000
let pm_a_deg = (180 + crossing) * $okflag
echo "fc_a_khz = $&fc_a_khz"
echo "pm_a_deg = $&pm_a_deg"

* pair B: phase 2 levels
alter vp1 dc = 0
alter vena dc = 0
alter vena_b dc = $high
alter vmza dc = 0
alter vp1y dc = 0
alter vp2 dc = $high
alter venb dc = $high
alter venb_b dc = 0
alter vmzb dc = $high
alter vp2y dc = $high
alter rfap 1e15
alter rfan 1e15
alter rcap 1e15
alter rcan 1e15
alter rfbp 1meg
alter rfbn 1meg
alter rcbp 1g
alter rcbn 1g
alter vlbp dc = $shift
alter vlbn dc = $shift
alter vcbp dc = $cmshift
alter vcbn dc = $cmshift
op
let cm = (v(outbp) + v(outbn)) / 2
let diff_mv = 1000 * abs(v(outbp) - v(outbn))
let opok = (cm gt 0.3) * (cm lt v(vdda) - 0.3) * (diff_mv lt 300)
echo "op_cm_b_v = $&cm"
echo "op_diff_b_mv = $&diff_mv"
set okflag = "$&opok"
ac dec 40 10 100meg
let loop = -(v(sump) - v(sumn)) / (v(vinp) - v(vinn))
let mag = db(loop)
let phase = 180 * cph(loop) / pi
meas ac fc when mag=0
meas ac crossing find phase when mag=0
let fc_b_khz = fc / 1000
let pm_b_deg = (180 + crossing) * $okflag
echo "fc_b_khz = $&fc_b_khz"
echo "pm_b_deg = $&pm_b_deg"
.endc
.end
