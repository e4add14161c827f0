Comparator offset by bisection of its input
* The runner may set span, the half-width of the search in volts.

.param vcm={vdd/2}
.param rsource=100k
.param cload=0.6p
.param span=50m

* supplies
vvdda vdda 0 {vdd}
vvddd vddd 0 {vdd}
vbench vbench 0 {vdd}

* the comparator, the first block of the whole circuit, so it takes the same mismatch draws
xcmp inp inn clk y done vdda vddd 0 comparator

* bench cells
.include $ROOT/benches/model/bench_cells.inc

* integrator 2 outputs at a level set by the search
vcommon cm 0 {vcm}
vdiff diff 0 0
esourcep sourcep cm diff 0 0.5
esourcen sourcen cm diff 0 -0.5
rsourcep sourcep inp {rsource}
rsourcen sourcen inn {rsource}
cloadp inp 0 {cload}
cloadn inn 0 {cload}
cy y 0 5f
cdone done 0 5f
cclk clk 0 3f

* one strobe at 1 us through the kit buffer
vstrobe clk_src 0 pulse(0 {vdd} 1u 200p 200p 0.3u 2u)

* Keep reltol at 1e-6, as in the decision bench, so a decision near the offset follows the
* input and not numerical error.
.option method=gear reltol=1e-6 vntol=1e-9
.save v(y)

.csparam search_span={span}
.csparam threshold={vdd/2}

.control
* halve the interval around the first 1 decision eleven times
set low = "-$&search_span"
set high = "$&search_span"
let step = 0
while step < 11
  let middle = ($low + $high) / 2
  alter vdiff dc = middle
  tran 2n 1.2u 0 40n
  let decision = v(y)[length(v(y)) - 1]
  if decision > threshold
    set high = "$&middle"
  else
    set low = "$&middle"
  end
  echo "bisection $&step: $&middle V gives $&decision V"
  let step = step + 1
end

* check that both ends of the span decide as expected
alter vdiff dc = -search_span
tran 2n 1.2u 0 40n
let end_low = v(y)[length(v(y)) - 1]
echo "threshold_v = $&threshold"
echo "end_low_v = $&end_low"
alter vdiff dc = search_span
tran 2n 1.2u 0 40n
let end_high = v(y)[length(v(y)) - 1]
echo "end_high_v = $&end_high"
let offset = ($low + $high) / 2
echo "offset_v = $&offset"
.endc
.end
