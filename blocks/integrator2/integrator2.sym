v {xschem version=3.4.6 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -80 -10 80 270 {}
T {@symname} -70 275 0 0 0.3 0.3 {}
T {@name} -70 -30 0 0 0.25 0.25 {}
L 4 -100 10 -80 10 {}
B 5 -102.5 7.5 -97.5 12.5 {name=outap dir=in}
T {outap} -75 4 0 0 0.15 0.15 {}
L 4 -100 30 -80 30 {}
B 5 -102.5 27.5 -97.5 32.5 {name=outan dir=in}
T {outan} -75 24 0 0 0.15 0.15 {}
L 4 80 10 100 10 {}
B 5 97.5 7.5 102.5 12.5 {name=sump dir=inout}
T {sump} 75 4 0 1 0.15 0.15 {}
L 4 80 30 100 30 {}
B 5 97.5 27.5 102.5 32.5 {name=sumn dir=inout}
T {sumn} 75 24 0 1 0.15 0.15 {}
L 4 80 50 100 50 {}
B 5 97.5 47.5 102.5 52.5 {name=outbp dir=inout}
T {outbp} 75 44 0 1 0.15 0.15 {}
L 4 80 70 100 70 {}
B 5 97.5 67.5 102.5 72.5 {name=outbn dir=inout}
T {outbn} 75 64 0 1 0.15 0.15 {}
L 4 -100 50 -80 50 {}
B 5 -102.5 47.5 -97.5 52.5 {name=refp dir=in}
T {refp} -75 44 0 0 0.15 0.15 {}
L 4 -100 70 -80 70 {}
B 5 -102.5 67.5 -97.5 72.5 {name=refn dir=in}
T {refn} -75 64 0 0 0.15 0.15 {}
L 4 -100 90 -80 90 {}
B 5 -102.5 87.5 -97.5 92.5 {name=p1e dir=in}
T {p1e} -75 84 0 0 0.15 0.15 {}
L 4 -100 110 -80 110 {}
B 5 -102.5 107.5 -97.5 112.5 {name=p1l dir=in}
T {p1l} -75 104 0 0 0.15 0.15 {}
L 4 -100 130 -80 130 {}
B 5 -102.5 127.5 -97.5 132.5 {name=p2 dir=in}
T {p2} -75 124 0 0 0.15 0.15 {}
L 4 -100 150 -80 150 {}
B 5 -102.5 147.5 -97.5 152.5 {name=p2s dir=in}
T {p2s} -75 144 0 0 0.15 0.15 {}
L 4 -100 170 -80 170 {}
B 5 -102.5 167.5 -97.5 172.5 {name=p2y dir=in}
T {p2y} -75 164 0 0 0.15 0.15 {}
L 4 -100 190 -80 190 {}
B 5 -102.5 187.5 -97.5 192.5 {name=p2yb dir=in}
T {p2yb} -75 184 0 0 0.15 0.15 {}
L 4 -100 210 -80 210 {}
B 5 -102.5 207.5 -97.5 212.5 {name=dc dir=in}
T {dc} -75 204 0 0 0.15 0.15 {}
L 4 -100 230 -80 230 {}
B 5 -102.5 227.5 -97.5 232.5 {name=eq dir=in}
T {eq} -75 224 0 0 0.15 0.15 {}
L 4 -100 250 -80 250 {}
B 5 -102.5 247.5 -97.5 252.5 {name=lvl dir=in}
T {lvl} -75 244 0 0 0.15 0.15 {}
L 4 80 90 100 90 {}
B 5 97.5 87.5 102.5 92.5 {name=vdda dir=inout}
T {vdda} 75 84 0 1 0.15 0.15 {}
L 4 80 110 100 110 {}
B 5 97.5 107.5 102.5 112.5 {name=vss dir=inout}
T {vss} 75 104 0 1 0.15 0.15 {}
