v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -40 -40 40 -40 {}
L 4 40 -40 40 270 {}
L 4 40 270 -40 270 {}
L 4 -40 270 -40 -40 {}
L 7 -60 -30 -40 -30 {}
L 7 -60 -10 -40 -10 {}
L 7 -60 10 -40 10 {}
L 7 -60 30 -40 30 {}
L 7 -60 50 -40 50 {}
L 7 -60 70 -40 70 {}
L 7 -60 90 -40 90 {}
L 7 -60 110 -40 110 {}
L 7 -60 130 -40 130 {}
L 7 -60 150 -40 150 {}
L 7 -60 170 -40 170 {}
L 7 -60 190 -40 190 {}
L 7 -60 210 -40 210 {}
L 7 60 0 40 0 {}
L 7 -60 230 -40 230 {}
L 7 -60 250 -40 250 {}
B 5 -62.5 -32.5 -57.5 -27.5 {name=vdd dir=inout}
B 5 -62.5 -12.5 -57.5 -7.5 {name=vss dir=inout}
B 5 -62.5 7.5 -57.5 12.5 {name=v3 dir=in}
B 5 -62.5 27.5 -57.5 32.5 {name=v2 dir=in}
B 5 -62.5 47.5 -57.5 52.5 {name=v1 dir=in}
B 5 -62.5 67.5 -57.5 72.5 {name=vin dir=in}
B 5 -62.5 87.5 -57.5 92.5 {name=dac3c dir=in}
B 5 -62.5 107.5 -57.5 112.5 {name=dac2c dir=in}
B 5 -62.5 127.5 -57.5 132.5 {name=dac1c dir=in}
B 5 -62.5 147.5 -57.5 152.5 {name=dac dir=in}
B 5 -62.5 167.5 -57.5 172.5 {name=vcm dir=in}
B 5 -62.5 187.5 -57.5 192.5 {name=vrefn dir=in}
B 5 -62.5 207.5 -57.5 212.5 {name=park dir=in}
B 5 57.5 -2.5 62.5 2.5 {name=out dir=out}
B 5 -62.5 227.5 -57.5 232.5 {name=ibias dir=in}
B 5 -62.5 247.5 -57.5 252.5 {name=pd dir=in}
T {vdd} -35 -35 0 0 0.15 0.15 {}
T {vss} -35 -15 0 0 0.15 0.15 {}
T {v3} -35 5 0 0 0.15 0.15 {}
T {v2} -35 25 0 0 0.15 0.15 {}
T {v1} -35 45 0 0 0.15 0.15 {}
T {vin} -35 65 0 0 0.15 0.15 {}
T {dac3c} -35 85 0 0 0.15 0.15 {}
T {dac2c} -35 105 0 0 0.15 0.15 {}
T {dac1c} -35 125 0 0 0.15 0.15 {}
T {dac} -35 145 0 0 0.15 0.15 {}
T {vcm} -35 165 0 0 0.15 0.15 {}
T {vrefn} -35 185 0 0 0.15 0.15 {}
T {park} -35 205 0 0 0.15 0.15 {}
T {out} 5 -5 0 0 0.15 0.15 {}
T {ibias} -35 225 0 0 0.15 0.15 {}
T {pd} -35 245 0 0 0.15 0.15 {}
T {@symname} -30 -55 0 0 0.2 0.2 {}
T {@name} 20 -55 0 0 0.2 0.2 {}
