* Bench logic edges
* Write every edge as a PWL with a point every 0.4 ns. A single 2 ns ramp lets
* ngspice step across the edge in one go, which gives a NaN Newton iterate in
* the kit's PSP standard cells and stops the run with 'timestep too small'.
* With 0.4 ns points and capacitive output loads, a 40-cycle run at tt_1p20V_27C gave
* the same 41 bits as 0.2 ns points with kit output buffers, in 9 % less CPU (see the
* note on the simulation cost).

* one logic step from v0 to v1 starting at time t
.subckt edge_source out gnd t=1u v0=0 v1=1.2
vedge out gnd pwl(0 {v0} {t} {v0}
+ {t+0.4n} {v0+0.2*(v1-v0)} {t+0.8n} {v0+0.4*(v1-v0)} {t+1.2n} {v0+0.6*(v1-v0)}
+ {t+1.6n} {v0+0.8*(v1-v0)} {t+2n} {v1})
.ends
