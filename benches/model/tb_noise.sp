Open-loop gain and summing-node noise of each output pair with its integrator
* The loop is closed through the integrator; vtp and vtn only mark the opamp inputs.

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

* Open the bench's DC paths above a fraction of a hertz. An inductor is a short at DC, so the
* operating point stays, while 1 MOhm on the outputs would load the gain at 1 Hz.
alter lfap = 1e12
alter lfan = 1e12
alter lfbp = 1e12
alter lfbn = 1e12

* pair A: gain at 1 Hz, then the noise of the summing nodes in phase 1
ac lin 1 1 1
let gain = mag((v(outap) - v(outan)) / (v(vinp) - v(vinn)))
let gain_a_db = db(gain)
echo "gain_a_db = $&gain_a_db"
noise v(sump, sumn) vtp dec 20 1 100meg
setplot noise1
set wr_singlescale
set wr_vecnames
wrdata noise_a.txt onoise_spectrum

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
ac lin 1 1 1
let gain = mag((v(outbp) - v(outbn)) / (v(vinp) - v(vinn)))
let gain_b_db = db(gain)
echo "gain_b_db = $&gain_b_db"
noise v(sump, sumn) vtp dec 20 1 100meg
setplot noise3
wrdata noise_b.txt onoise_spectrum
.endc
.end
