# Load ratio and area of the first stage

The review estimated from weak-inversion slopes that the 0.675/0.75 um cross-coupled load would make
about one sample in ten bistable. The kit's mismatch model gives less. The first-stage testbench
(benches/opamp/tb_dc_first_stage.sp, 200 samples at ss_1p08V_0C) found no bistable sample with the
first-cut sizes. The loop gain g of the cross-coupled pair was 0.700 without mismatch, because the
narrow devices and the output conductances keep it well below the drawn ratio squared. Its largest
value was 0.914 (seed 127), and the mean of ln g sat 3.9 sigma from g = 1.

That margin is thin for a fault that kills the converter, so the loads are larger at the same ratio.
Lowering the ratio instead costs first-stage gain, which the loop cannot spare while the open-loop gain
at ss_1p08V_0C is still below the 66 dB target.

| Loads (diode, cross-coupled) | g nominal | Sigma of ln g | Mean to g = 1 | Largest g | First-stage gain |
|---|---|---|---|---|---|
| 0.75/3 and 0.675/3 um (first cut) | 0.700 | 0.0889 | 3.9 sigma | 0.914 | 21.0 dB |
| 1.2/4 and 1.08/4 um (now) | 0.695 | 0.0704 | 5.2 sigma | 0.895 | 20.5 dB |
| 1.2/4 and 1.05/4 um | 0.652 | 0.0752 | 5.7 sigma | 0.821 | 19.1 dB |

Each row is 200 samples at ss_1p08V_0C with none bistable. The present sizes are recorded in
the first-stage mismatch record. The other two rows were run with the same testbench on scratch netlists
of the first-cut bias and integrators, which set only the tail current here. A ratio of 0.875 gains
half a sigma for 1.4 dB of gain, so it is kept in reserve for the case where the drawn layout adds
systematic mismatch between the loads.

The loads are 2.1 times the first-cut area at a longer L, so the driver of each pair goes to L = 4 um
as well and keeps tracking the load current over the corners.
