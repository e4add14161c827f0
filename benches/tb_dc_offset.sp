Input offset of the opamp with pair A on
* Unity DC feedback through the bench paths, so the output difference is the offset.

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
let vos_mv = 1000 * (v(outap) - v(outan))
echo "vos_mv = $&vos_mv"
.endc
.end
