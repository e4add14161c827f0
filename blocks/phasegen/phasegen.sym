v {xschem version=3.4.6 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -80 -10 80 410 {}
T {@symname} -70 415 0 0 0.3 0.3 {}
T {@name} -70 -30 0 0 0.25 0.25 {}
L 4 -100 10 -80 10 {}
B 5 -102.5 7.5 -97.5 12.5 {name=clk dir=in}
T {clk} -75 4 0 0 0.15 0.15 {}
L 4 -100 30 -80 30 {}
B 5 -102.5 27.5 -97.5 32.5 {name=run dir=in}
T {run} -75 24 0 0 0.15 0.15 {}
L 4 -100 50 -80 50 {}
B 5 -102.5 47.5 -97.5 52.5 {name=rst dir=in}
T {rst} -75 44 0 0 0.15 0.15 {}
L 4 -100 70 -80 70 {}
B 5 -102.5 67.5 -97.5 72.5 {name=done dir=in}
T {done} -75 64 0 0 0.15 0.15 {}
L 4 -100 90 -80 90 {}
B 5 -102.5 87.5 -97.5 92.5 {name=y dir=in}
T {y} -75 84 0 0 0.15 0.15 {}
L 4 80 10 100 10 {}
B 5 97.5 7.5 102.5 12.5 {name=strobe dir=out}
T {strobe} 75 4 0 1 0.15 0.15 {}
L 4 80 30 100 30 {}
B 5 97.5 27.5 102.5 32.5 {name=p1 dir=out}
T {p1} 75 24 0 1 0.15 0.15 {}
L 4 80 50 100 50 {}
B 5 97.5 47.5 102.5 52.5 {name=p1s dir=out}
T {p1s} 75 44 0 1 0.15 0.15 {}
L 4 80 70 100 70 {}
B 5 97.5 67.5 102.5 72.5 {name=mza dir=out}
T {mza} 75 64 0 1 0.15 0.15 {}
L 4 80 90 100 90 {}
B 5 97.5 87.5 102.5 92.5 {name=ena dir=out}
T {ena} 75 84 0 1 0.15 0.15 {}
L 4 80 110 100 110 {}
B 5 97.5 107.5 102.5 112.5 {name=ena_b dir=out}
T {ena_b} 75 104 0 1 0.15 0.15 {}
L 4 80 130 100 130 {}
B 5 97.5 127.5 102.5 132.5 {name=p1y dir=out}
T {p1y} 75 124 0 1 0.15 0.15 {}
L 4 80 150 100 150 {}
B 5 97.5 147.5 102.5 152.5 {name=p1yb dir=out}
T {p1yb} 75 144 0 1 0.15 0.15 {}
L 4 80 170 100 170 {}
B 5 97.5 167.5 102.5 172.5 {name=p2 dir=out}
T {p2} 75 164 0 1 0.15 0.15 {}
L 4 80 190 100 190 {}
B 5 97.5 187.5 102.5 192.5 {name=p2s dir=out}
T {p2s} 75 184 0 1 0.15 0.15 {}
L 4 80 210 100 210 {}
B 5 97.5 207.5 102.5 212.5 {name=mzb dir=out}
T {mzb} 75 204 0 1 0.15 0.15 {}
L 4 80 230 100 230 {}
B 5 97.5 227.5 102.5 232.5 {name=enb dir=out}
T {enb} 75 224 0 1 0.15 0.15 {}
L 4 80 250 100 250 {}
B 5 97.5 247.5 102.5 252.5 {name=enb_b dir=out}
T {enb_b} 75 244 0 1 0.15 0.15 {}
L 4 80 270 100 270 {}
B 5 97.5 267.5 102.5 272.5 {name=p2y dir=out}
T {p2y} 75 264 0 1 0.15 0.15 {}
L 4 80 290 100 290 {}
B 5 97.5 287.5 102.5 292.5 {name=p2yb dir=out}
T {p2yb} 75 284 0 1 0.15 0.15 {}
L 4 80 310 100 310 {}
B 5 97.5 307.5 102.5 312.5 {name=eq1 dir=out}
T {eq1} 75 304 0 1 0.15 0.15 {}
L 4 80 330 100 330 {}
B 5 97.5 327.5 102.5 332.5 {name=eq2 dir=out}
T {eq2} 75 324 0 1 0.15 0.15 {}
L 4 80 350 100 350 {}
B 5 97.5 347.5 102.5 352.5 {name=yd dir=out}
T {yd} 75 344 0 1 0.15 0.15 {}
L 4 80 370 100 370 {}
B 5 97.5 367.5 102.5 372.5 {name=vdd dir=inout}
T {vdd} 75 364 0 1 0.15 0.15 {}
L 4 80 390 100 390 {}
B 5 97.5 387.5 102.5 392.5 {name=vss dir=inout}
T {vss} 75 384 0 1 0.15 0.15 {}
