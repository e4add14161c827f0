Differential loop gain of pair A on opamp_core alone
* Loop broken at the opamp inputs, pair B in its off state. Run it with compose.py --settle:
* if the operating point needs ngspice's transient fallback, it starts again from the end of a
* settling transient and must then converge on its own.

* Lower gmin than the default 1e-12 S, as in the modulator's loop bench: with it, Newton on the
* extracted core reached its operating point at typical only through the fallback.
.option method=gear reltol=1e-4 rshunt=1e12 gmin=1e-15

* supplies
vdda vdda 0 {vdd}
vhalf half 0 {vdd/2}

* bias replicas of the tail unit and the CMFB level, 50 nA each
ibp1 vbp1 0 50n
xbp1 vbp1 vbp1 vdda vdda sg13_lv_pmos w=1u l=2u ng=1 m=1
ibp2 vbp2 0 50n
xbp2 vbp2 vbp2 vdda vdda sg13_lv_pmos w=0.5u l=0.5u ng=1 m=1

* phase 1 levels: pair A on, pair B off
vena ena 0 {vddd}
vena_b ena_b 0 0
vmza mza 0 {vddd}
venb enb 0 0
venb_b enb_b 0 {vddd}
vmzb mzb 0 0

* device under test
xdut vinp vinn outap outan outbp outbn ena ena_b mza enb enb_b mzb vbp1 vbp2 vdda 0 opamp_core

* integrator 1 in phase 1 and integrator 2 sampling pair A
ci1p outap sumn 1p
ci1n outan sump 1p
cs1p sump 0 0.5p
cs1n sumn 0 0.5p
cs2p outap 0 0.25p
cs2n outan 0 0.25p

* loop break at the opamp inputs
vtp vinp sump dc 0 ac 0.5
vtn vinn sumn dc 0 ac -0.5

* DC paths of the bench, over 1000 times slower than the loop: 1 kH and
* 1 MOhm with the vdda/2 level shift of the integrating caps, and 1 GOhm from
* each output to pair A's control node, which is reached by its net name
* because the drawn core has no port for it. The level shifts follow the bias
* nodes, so that one operating point finds them.
elap outap fap half 0 1
lfap fap dap 1k
rfap dap sumn 1meg
elan outan fan half 0 1
lfan fan dan 1k
rfan dan sump 1meg
ecap outap cap half vbp2 1
rcap cap xdut.ctla 1g
ecan outan can half vbp2 1
rcan can xdut.ctla 1g

.control
op
let cm = (v(outap) + v(outan)) / 2
let diff_mv = 1000 * abs(v(outap) - v(outan))
let ctl = v(xdut.ctla)
let opok = (cm gt 0.3) * (cm lt v(vdda) - 0.3) * (diff_mv lt 300)
echo "op_cm_a_v = $&cm"
echo "op_diff_a_mv = $&diff_mv"
echo "op_ctla_v = $&ctl"
set okflag = "$&opok"

* pair A's loop
ac dec 40 10 100meg
let loop = -(v(sump) - v(sumn)) / (v(vinp) - v(vinn))
let mag = db(loop)
let phase = 180 * cph(loop) / pi
meas ac fc when mag=0 fall=last
meas ac crossing find phase when mag=0 fall=last
let dc_gain_db = mag[0]
let fc_a_khz = fc / 1000
let margin = 180 + crossing
let pm_a_deg = margin * $okflag * (margin gt 0) * (margin lt 180)
echo "dc_gain_a_db = $&dc_gain_db"
echo "fc_a_khz = $&fc_a_khz"
echo "pm_a_deg = $&pm_a_deg"
.endc
.end
