v {xschem version=3.4.6 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -80 -10 80 230 {}
T {@symname} -70 235 0 0 0.3 0.3 {}
T {@name} -70 -30 0 0 0.25 0.25 {}
L 4 -100 10 -80 10 {}
B 5 -102.5 7.5 -97.5 12.5 {name=vinp dir=in}
T {vinp} -75 4 0 0 0.15 0.15 {}
L 4 -100 30 -80 30 {}
B 5 -102.5 27.5 -97.5 32.5 {name=vinn dir=in}
T {vinn} -75 24 0 0 0.15 0.15 {}
L 4 80 10 100 10 {}
B 5 97.5 7.5 102.5 12.5 {name=outap dir=out}
T {outap} 75 4 0 1 0.15 0.15 {}
L 4 80 30 100 30 {}
B 5 97.5 27.5 102.5 32.5 {name=outan dir=out}
T {outan} 75 24 0 1 0.15 0.15 {}
L 4 80 50 100 50 {}
B 5 97.5 47.5 102.5 52.5 {name=outbp dir=out}
T {outbp} 75 44 0 1 0.15 0.15 {}
L 4 80 70 100 70 {}
B 5 97.5 67.5 102.5 72.5 {name=outbn dir=out}
T {outbn} 75 64 0 1 0.15 0.15 {}
L 4 -100 50 -80 50 {}
B 5 -102.5 47.5 -97.5 52.5 {name=ctla dir=in}
T {ctla} -75 44 0 0 0.15 0.15 {}
L 4 -100 70 -80 70 {}
B 5 -102.5 67.5 -97.5 72.5 {name=ctlb dir=in}
T {ctlb} -75 64 0 0 0.15 0.15 {}
L 4 -100 90 -80 90 {}
B 5 -102.5 87.5 -97.5 92.5 {name=ena dir=in}
T {ena} -75 84 0 0 0.15 0.15 {}
L 4 -100 110 -80 110 {}
B 5 -102.5 107.5 -97.5 112.5 {name=ena_b dir=in}
T {ena_b} -75 104 0 0 0.15 0.15 {}
L 4 -100 130 -80 130 {}
B 5 -102.5 127.5 -97.5 132.5 {name=mza dir=in}
T {mza} -75 124 0 0 0.15 0.15 {}
L 4 -100 150 -80 150 {}
B 5 -102.5 147.5 -97.5 152.5 {name=enb dir=in}
T {enb} -75 144 0 0 0.15 0.15 {}
L 4 -100 170 -80 170 {}
B 5 -102.5 167.5 -97.5 172.5 {name=enb_b dir=in}
T {enb_b} -75 164 0 0 0.15 0.15 {}
L 4 -100 190 -80 190 {}
B 5 -102.5 187.5 -97.5 192.5 {name=mzb dir=in}
T {mzb} -75 184 0 0 0.15 0.15 {}
L 4 -100 210 -80 210 {}
B 5 -102.5 207.5 -97.5 212.5 {name=vbp1 dir=in}
T {vbp1} -75 204 0 0 0.15 0.15 {}
L 4 80 90 100 90 {}
B 5 97.5 87.5 102.5 92.5 {name=vdda dir=inout}
T {vdda} 75 84 0 1 0.15 0.15 {}
L 4 80 110 100 110 {}
B 5 97.5 107.5 102.5 112.5 {name=vss dir=inout}
T {vss} 75 104 0 1 0.15 0.15 {}
