* Bench logic edges
* Write every edge as a PWL with a point every 0.2 ns. A single 2 ns ramp lets
* ngspice step across the edge in one go, which gives a NaN Newton iterate in
* the kit's PSP standard cells and stops the run with 'timestep too small'.
* Points every 0.4 ns ran two sign-offs through, but the dc_sweep deck at
* ss_1p08V_0C then stopped at 6.53 ms once the sequencer's clock gate was gone
* (see the note on the simulation cost).

* one logic step from v0 to v1 starting at time t
.subckt edge_source out gnd t=1u v0=0 v1=1.2
vedge out gnd pwl(0 {v0} {t} {v0}
+ {t+0.2n} {v0+0.1*(v1-v0)} {t+0.4n} {v0+0.2*(v1-v0)} {t+0.6n} {v0+0.3*(v1-v0)}
+ {t+0.8n} {v0+0.4*(v1-v0)} {t+1n} {v0+0.5*(v1-v0)} {t+1.2n} {v0+0.6*(v1-v0)}
+ {t+1.4n} {v0+0.7*(v1-v0)} {t+1.6n} {v0+0.8*(v1-v0)} {t+1.8n} {v0+0.9*(v1-v0)}
+ {t+2n} {v1})
.ends
