# The loop bench's operating point fell back to a transient one

With pair B off, its Miller plates, the held plates of integrator 2 and the isolated DAC plates have
no DC path. The DC solution failed, ngspice silently ran its transient operating point instead, and the
inductive DC paths then carried voltage, so the bias was wrong again.

Fix: the AC benches set `rshunt=1e12`. The 1 TOhm from each node to ground is slower than the loop by
far more than 1000 times and gives every floating plate a defined level.
