Comparator decision testbench

.param vcm={vdd/2}
.param rsource=100k
.param cload=0.6p
.csparam vhalf={vdd/2}

* supplies
vvdda vdda 0 {vdd}
vvddd vddd 0 {vdd}
vvss vss 0 0

* integrator 2 outputs
* Each input step lands 1.2 us (20 source time constants) ahead of its strobe. Even the 0.6 V
* steps have then settled far below 1 uV when the next decision is taken.
vcommon cm 0 {vcm}
vdiff diff 0 pwl(0 1m 1.8u 1m 1.81u -1m 3.8u -1m 3.81u 0.6 5.8u 0.6 5.81u -1m
+ 7.8u -1m 7.81u -0.6 9.8u -0.6 9.81u 1m)
esourcep sourcep cm diff 0 0.5
esourcen sourcen cm diff 0 -0.5
rsourcep sourcep loadp {rsource}
rsourcen sourcen loadn {rsource}
cloadp loadp 0 {cload}
cloadn loadn 0 {cload}

* input charge sense
vsensep loadp inp 0
vsensen loadn inn 0

* strobe through two kit inverters
vstrobe strobe 0 pulse(0 {vdd} 1u 200p 200p 0.5u 2u)
xinv1 clk_n strobe vddd vss sg13g2_inv_1
xinv2 clk clk_n vddd vss sg13g2_inv_1
cclk clk 0 3f

xdut inp inn clk y done vdda vddd vss comparator

* phase generator inputs
cy y 0 5f
cdone done 0 5f

* Keep reltol at 1e-6. At 1e-4 the 0.1 mV decisions followed numerical error, because the latch
* outputs then differ by less than reltol times the supply when regeneration starts.
.option method=gear reltol=1e-6 vntol=1e-9
.save v(inp) v(inn) v(clk) v(y) v(done) i(vsensep) i(vsensen)
.tran 1n 13u

.control
run
let qdiff = integ(i(vsensep) - i(vsensen))

* strobe times and inputs
compose strobes values 1u 3u 5u 7u 9u 11u
let inputs_mv = vector(6)
let inputs_mv[0] = 1
let inputs_mv[1] = 0 - 1
let inputs_mv[2] = 600
let inputs_mv[3] = 0 - 1
let inputs_mv[4] = 0 - 600
let inputs_mv[5] = 1
let count = length(strobes)
let vdd_now = 2 * vhalf
let high = 0.8 * vdd_now
let low = 0.2 * vdd_now

let worst = 0
let worst_kick = 0
let yok = 1
let index = 0
while index < count
  let edge = index + 1
  let tstrobe = strobes[index]
  let tend = tstrobe + 40n
  let treset = tstrobe + 0.55u
  let thold = tstrobe + 1.9u
  let input_mv = inputs_mv[index]

  * measure clk to done at half supply
  * Each measure starts from a failing default, because a failed measure keeps its old value.
  let tdec = 1
  let tdone = 1
  meas tran tdec trig v(clk) val=$&vhalf rise=$&edge targ v(done) val=$&vhalf rise=$&edge
  meas tran tdone when v(done)=$&vhalf rise=$&edge
  if tdone < tstrobe
    echo "decision $&edge: done rose before its strobe"
    let yok = 0
  end
  if tdone > tstrobe + 0.5u
    echo "decision $&edge: done did not rise while clk was high"
    let yok = 0
  end
  if tdec > worst
    let worst = tdec
  end

  * check y as done rises and before the next strobe
  let ydone = vhalf
  let yheld = vhalf
  let donemax = vdd_now
  meas tran ydone find v(y) when v(done)=$&vhalf rise=$&edge
  meas tran yheld find v(y) at=$&thold
  meas tran donemax max v(done) from=$&treset to=$&thold
  if input_mv > 0
    if ydone < high
      let yok = 0
    end
    if yheld < high
      let yok = 0
    end
  else
    if ydone > low
      let yok = 0
    end
    if yheld > low
      let yok = 0
    end
  end
  if donemax > 0.1 * vdd_now
    echo "decision $&edge: done not low during reset"
    let yok = 0
  end

  * find the largest swing of differential input charge
  let qstart = 0
  let qhigh = 1
  let qlow = -1
  meas tran qstart find qdiff at=$&tstrobe
  meas tran qhigh max qdiff from=$&tstrobe to=$&tend
  meas tran qlow min qdiff from=$&tstrobe to=$&tend
  let qswing = max(qhigh - qstart, qstart - qlow)
  if qswing > worst_kick
    let worst_kick = qswing
  end

  let tdec_ns = tdec * 1e9
  let qswing_fc = qswing * 1e15
  echo "decision $&edge: $&input_mv mV input, $&tdec_ns ns, y $&ydone V at done and $&yheld V held, $&qswing_fc fC kickback"
  let index = index + 1
end

let t_decide_ns = worst * 1e9
let kickback_fc = worst_kick * 1e15
echo "t_decide_ns = $&t_decide_ns"
echo "y_ok = $&yok"
echo "kickback_fc = $&kickback_fc"
.endc

.end
