First stage of the shared opamp swept up and down for hysteresis
* Run by benches/opamp/first_stage_mismatch.py, which adds the corner, seed and cells above the body.

.option method=gear reltol=1e-4 rshunt=1e12

* supplies and bias
vdda vdda 0 {vdd}
vib ibn 0 {vdd}
iib ibn ibias 50n
rib ibn ibias 1g
ven en 0 {vddd}
xbias ibias en en vbp1 vbp2 vrst vdda 0 bias

* pair A on, pair B off
vena ena 0 {vddd}
vena_b ena_b 0 0
vmza mza 0 {vddd}
venb enb 0 0
venb_b enb_b 0 {vddd}
vmzb mzb 0 0

* output loads held at the replica level
vctla ctla vbp2 0
vctlb ctlb vbp2 0

* input at the summing-node level, differential drive vid
vid vid 0 0
ep vinp 0 vid 0 0.5
en vinn 0 vid 0 -0.5

xamp vinp vinn outap outan outbp outbn ctla ctlb ena ena_b mza enb enb_b mzb vbp1 vdda 0 opamp

.control
* balancing input on the way up and on the way down
dc vid -40m 40m 0.25m
meas dc rising_v find v(vid) when v(xamp.o1p)=v(xamp.o1n)
set rising = "$&rising_v"
dc vid 40m -40m -0.25m
meas dc falling_v find v(vid) when v(xamp.o1p)=v(xamp.o1n)

* a latched stage trips late in both directions
let hysteresis_mv = 1000 * abs($rising - falling_v)
let balance_v = ($rising + falling_v) / 2
let balance_mv = 1000 * balance_v
echo "hysteresis_mv = $&hysteresis_mv"
echo "balance_mv = $&balance_mv"

* small-signal loop gain of the cross-coupled loads at balance
set balance = "$&balance_v"
alter vid dc = $balance
op
let gm3 = @n.xamp.xm3.nsg13_lv_nmos[gm]
let gm4 = @n.xamp.xm4.nsg13_lv_nmos[gm]
let gm5 = @n.xamp.xm5.nsg13_lv_nmos[gm]
let gm6 = @n.xamp.xm6.nsg13_lv_nmos[gm]
let gp = gm3 + @n.xamp.xm3.nsg13_lv_nmos[gds] + @n.xamp.xm4.nsg13_lv_nmos[gds] + @n.xamp.xm1.nsg13_lv_pmos[gds]
let gn = gm5 + @n.xamp.xm5.nsg13_lv_nmos[gds] + @n.xamp.xm6.nsg13_lv_nmos[gds] + @n.xamp.xm2.nsg13_lv_pmos[gds]
let cross_gain = gm4 * gm6 / (gp * gn)
echo "cross_gain = $&cross_gain"

* differential gain of the first stage at balance
let gm1 = (@n.xamp.xm1.nsg13_lv_pmos[gm] + @n.xamp.xm2.nsg13_lv_pmos[gm]) / 2
let stage_gain = gm1 * (gp + gn + gm4 + gm6) / (2 * (gp * gn - gm4 * gm6))
let stage_gain_db = db(abs(stage_gain))
echo "stage_gain_db = $&stage_gain_db"
let o1_v = v(xamp.o1p)
echo "o1_v = $&o1_v"
.endc
.end
