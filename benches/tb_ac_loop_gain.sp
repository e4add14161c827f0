Differential loop gain of each output pair with its integrator
* Loop broken at the opamp inputs.

.option method=gear reltol=1e-4 rshunt=1e12
.include $ROOT/benches/loop_network.inc
.include $ROOT/benches/loop_core.inc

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
wrdata loop_gain_a.txt mag phase
meas ac fc when mag=0 fall=last
meas ac crossing find phase when mag=0 fall=last
let fc_a_khz = fc / 1000
let margin = 180 + crossing
let pm_a_deg = margin * $okflag * (margin gt 0) * (margin lt 180)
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
wrdata loop_gain_b.txt mag phase
meas ac fc when mag=0 fall=last
meas ac crossing find phase when mag=0 fall=last
let fc_b_khz = fc / 1000
let margin = 180 + crossing
let pm_b_deg = margin * $okflag * (margin gt 0) * (margin lt 180)
echo "fc_b_khz = $&fc_b_khz"
echo "pm_b_deg = $&pm_b_deg"
.endc
.end
