Common-mode loop gain of one output pair with its dynamic CMFB
* Loop broken between each CMFB and the load gates of its pair. A margin read
* at an operating point outside the output swing is reported as zero. The
* parameter phase picks the pair (1 for A, 2 for B), and compose.py --settle
* starts the operating point from the end of a settling transient.

* Lower gmin than the default 1e-12 S: with it, Newton failed on some mismatch samples even
* from a settled start.
.option method=gear reltol=1e-4 rshunt=1e12 gmin=1e-15
.include $ROOT/benches/loop_network.inc
.include $ROOT/benches/loop_split.inc

* This bench simulates the opamp and CMFB schematics, not the extracted core. The
* drawn core joins each CMFB output to its load gates in one net, where no source
* can break the loop, so its margins are schematic figures.
.include $ROOT/build/blocks/opamp.spice
.include $ROOT/build/blocks/cmfb.spice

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

* open the common-mode loop
alter vtp acmag = 0
alter vtn acmag = 0
ac dec 40 10 100meg
if $first
  let loop = -v(ctla_f) / v(ctla)
else
  let loop = -v(ctlb_f) / v(ctlb)
end
let mag = db(loop)
let phase = 180 * cph(loop) / pi
meas ac fc when mag=0
meas ac crossing find phase when mag=0
let fc_khz = fc / 1000
let pm_deg = (180 + crossing) * $okflag

* name the figures after the pair
if $first
  echo "fc_cm_a_khz = $&fc_khz"
  echo "pm_cm_a_deg = $&pm_deg"
else
  echo "fc_cm_b_khz = $&fc_khz"
  echo "pm_cm_b_deg = $&pm_deg"
end
.endc
.end
