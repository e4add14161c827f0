v {xschem version=3.4.6 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -80 80 -80 {}
L 4 80 -80 80 80 {}
L 4 80 80 -80 80 {}
L 4 -80 80 -80 -80 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=inp dir=in}
B 5 -102.5 -22.5 -97.5 -17.5 {name=inn dir=in}
B 5 -102.5 37.5 -97.5 42.5 {name=clk dir=in}
B 5 97.5 -22.5 102.5 -17.5 {name=y dir=out}
B 5 97.5 17.5 102.5 22.5 {name=done dir=out}
B 5 -22.5 -102.5 -17.5 -97.5 {name=vdda dir=inout}
B 5 17.5 -102.5 22.5 -97.5 {name=vddd dir=inout}
B 5 -2.5 97.5 2.5 102.5 {name=vss dir=inout}
L 4 -100 -40 -80 -40 {}
T {inp} -75 -46 0 0 0.2 0.2 {}
L 4 -100 -20 -80 -20 {}
T {inn} -75 -26 0 0 0.2 0.2 {}
L 4 -100 40 -80 40 {}
T {clk} -75 34 0 0 0.2 0.2 {}
L 4 80 -20 100 -20 {}
T {y} 75 -26 0 1 0.2 0.2 {}
L 4 80 20 100 20 {}
T {done} 75 14 0 1 0.2 0.2 {}
L 4 -20 -100 -20 -80 {}
T {vdda} -30 -75 0 0 0.2 0.2 {}
L 4 20 -100 20 -80 {}
T {vddd} 10 -75 0 0 0.2 0.2 {}
L 4 0 80 0 100 {}
T {vss} -10 55 0 0 0.2 0.2 {}
T {@symname} -40 -10 0 0 0.3 0.3 {}
T {@name} 85 -95 0 0 0.2 0.2 {}
L 4 -80 30 -70 40 {}
L 4 -70 40 -80 50 {}
