Input offset of the opamp with pair A on
* Unity DC feedback through the bench paths, so the output difference is the offset.
* Run it with compose.py --settle: the operating point starts from the end of a settling
* transient and must then converge by itself.

.param phase=1
* Lower gmin than the default 1e-12 S: with it, Newton failed on some mismatch samples even
* from a settled start.
.option method=gear reltol=1e-4 rshunt=1e12 gmin=1e-15
.include $ROOT/benches/loop_network.inc
.include $ROOT/benches/loop_core.inc

.control
op
let vos_mv = 1000 * (v(outap) - v(outan))
echo "vos_mv = $&vos_mv"
.endc
.end
