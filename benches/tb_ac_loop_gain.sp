Differential loop gain of one output pair with its integrator
* Loop broken at the opamp inputs. The parameter phase picks the pair (1 for A, 2 for B),
* and compose.py --settle starts the operating point from the end of a settling transient.

* Lower gmin than the default 1e-12 S: with it, Newton failed on some mismatch samples even
* from a settled start.
.option method=gear reltol=1e-4 rshunt=1e12 gmin=1e-15
.include $ROOT/benches/loop_network.inc
.include $ROOT/benches/loop_core.inc

.control
* check the operating point
op
let first = v(phase_level) lt 1.5
set first = "$&first"
if $first
  let cm = (v(outap) + v(outan)) / 2
  let diff_mv = 1000 * abs(v(outap) - v(outan))
else
  let cm = (v(outbp) + v(outbn)) / 2
  let diff_mv = 1000 * abs(v(outbp) - v(outbn))
end
let opok = (cm gt 0.3) * (cm lt v(vdda) - 0.3) * (diff_mv lt 300)
set okflag = "$&opok"
if $first
  echo "op_cm_a_v = $&cm"
  echo "op_diff_a_mv = $&diff_mv"
else
  echo "op_cm_b_v = $&cm"
  echo "op_diff_b_mv = $&diff_mv"
end

* open the loop
ac dec 40 10 100meg
let loop = -(v(sump) - v(sumn)) / (v(vinp) - v(vinn))
let mag = db(loop)
let phase = 180 * cph(loop) / pi
meas ac fc when mag=0 fall=last
meas ac crossing find phase when mag=0 fall=last
let fc_khz = fc / 1000
let margin = 180 + crossing
let pm_deg = margin * $okflag * (margin gt 0) * (margin lt 180)

* name the figures after the pair
if $first
  wrdata loop_gain_a.txt mag phase
  echo "fc_a_khz = $&fc_khz"
  echo "pm_a_deg = $&pm_deg"
else
  wrdata loop_gain_b.txt mag phase
  echo "fc_b_khz = $&fc_khz"
  echo "pm_b_deg = $&pm_deg"
end
.endc
.end
