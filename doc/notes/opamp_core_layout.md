# Drawing opamp_core in Magic

opamp_core is drawn by one Tcl script, layout/opamp_core.tcl, from the kit's own Magic generators
(sg13_lv_nmos, sg13_lv_pmos and cap_cmim). The devices stand in rows, from the top: the input pair and
tail, the first-stage loads with the driver gate switches and the drivers, the nulling devices with the
CMFB switches, the output loads with the CMFB PMOS devices, two rows of CMFB capacitors and two rows of
Miller capacitors. Each transistor row has a band of metal2 tracks above it for the gates and one below
it for drains, sources and taps. Terminals reach their track on metal1 (capacitor plates on metal5
through a stacked via), and a net that uses several bands is joined by a metal3 trunk placed near the
mean of its stubs. Every port is labelled on its metal2 track in the top cell.

The matched groups are placed as follows:

| Group | Arrangement |
|---|---|
| XM1, XM2 | each split into two halves, ABBA between PMOS dummies |
| XMT[0..5] | one row between PMOS dummies |
| XM3..XM6 | XM3 XM4 XM6 XM5 between NMOS dummies |
| XMDA1/2, XMDB1/2 | XMDA1 XMDB1 XMDB2 XMDA2 between NMOS dummies |
| XMLA*, XMLB* | ABBA pattern for each pair |
| XCMA*, XCMB* | two rows for each pair, the second the complement of the first |
| XCS1, XCS2, XCR | two rows for each CMFB, the second in reverse order |

The sizes stand in variables at the top of the script. When blocks/opamp/opamp.sch or
blocks/cmfb/cmfb.sch changes, you must change them to match, and lvs will tell you if you missed one.

## Building and checking

| Command | What it does |
|---|---|
| `make layout` | runs Magic on the script and writes build/layout/opamp_core.gds (and the .mag views) |
| `make layout-png` | renders doc/opamp_core_layout.png from the GDS |
| `signoff extract signoff/opamp_core.toml` | runs the netgen match in seconds and writes build/extracted/opamp_core.spice |
| `signoff run signoff/opamp_core.toml` | DRC, LVS, extraction, the loop_gain bench at every corner and the planted fault |

The opamp and CMFB schematics carried estimated wire loads (cparasitic instances) until the layout
was drawn. The layout does not draw them, so they were removed from the schematics when opamp_core got
its layout key, and every bench of the modulator now simulates the extracted core.

## Loop gain bench

benches/opamp_core/tb_ac_loop_gain.sp drives opamp_core alone with pair A on and pair B in its off
state. Pair A carries C_I1 = 1 pF from each output to the opposite summing node, C_S1 = 0.5 pF from
each summing node to ground and C_S2 = 0.25 pF on each output. vbp1 and vbp2 come from PMOS diodes
fed with 50 nA, replicas of the bias block's legs. The common-mode operating point is set through
1 GOhm from each output to ctla, which the deck reaches as xdut.ctla because the drawn core has no
port for it. The integrator switches are left out, so this bench reads a few degrees lower than the
modulator's loop_gain bench at the fast corner.

## Failures met while drawing

**Metal3 area (M3.d).** The first trunks of ports used in one band only were 0.3 um long. Every trunk is
now at least 0.7 um long, and a net in one band gets no trunk at all.

**First-stage output load.** With all trunks side by side at the right edge, o1p carried 118 fF of
wiring and o1p to o1n coupling was 32 fF, against a budget of 80 fF. The trunks now sit near their stubs,
o1p and o1n take the outer tracks of a shared band and their trunks are kept 4 um apart, the input pair
stands at the left end of its row above the loads, and the driver gate switches share the row of the
loads and drivers. With the present sizes (16 um nulling devices) the extracted wiring is 24 fF on o1p
and 27 fF on o1n, with 1.5 fF between them.

**Phase margin at ff_1p32V_70C.** With the first sizes (Miller capacitors of 4 units and 11 um nulling
devices) pm_a_deg was 49 degrees at ff_1p32V_70C on the extracted netlist, and 53.4 degrees on the
schematic without any wire load, so the shortfall was in the compensation and not in the wiring. With
the repaired opamp (6 Miller units for pair A, 4 for pair B, 16 um nulling devices, 1.2/4 and 1.08/4 um
loads, 2.6/4 um drivers) the same bench gives:

| Corner | Schematic without wire loads | Extracted layout |
|---|---|---|
| tt_1p20V_27C | 73.0 deg | 69.0 deg |
| ss_1p08V_0C | 86.6 deg | 81.1 deg |
| ss_1p08V_70C | 84.8 deg | 79.6 deg |
| ff_1p32V_70C | 66.3 deg | 62.6 deg |
