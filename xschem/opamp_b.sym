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
L 4 40 -40 40 90 {}
L 4 40 90 -40 90 {}
L 4 -40 90 -40 -40 {}
L 7 -60 -30 -40 -30 {}
L 7 -60 -10 -40 -10 {}
L 7 -60 10 -40 10 {}
L 7 -60 30 -40 30 {}
L 7 -60 50 -40 50 {}
L 7 -60 70 -40 70 {}
L 7 40 0 60 0 {}
B 5 -62.5 -32.5 -57.5 -27.5 {name=vdd dir=inout}
B 5 -62.5 -12.5 -57.5 -7.5 {name=vss dir=inout}
B 5 -62.5 7.5 -57.5 12.5 {name=inp dir=in}
B 5 -62.5 27.5 -57.5 32.5 {name=inn dir=in}
B 5 57.5 -2.5 62.5 2.5 {name=out dir=out}
B 5 -62.5 47.5 -57.5 52.5 {name=ibias dir=in}
B 5 -62.5 67.5 -57.5 72.5 {name=pd dir=in}
T {vdd} -35 -35 0 0 0.15 0.15 {}
T {vss} -35 -15 0 0 0.15 0.15 {}
T {inp} -35 5 0 0 0.15 0.15 {}
T {inn} -35 25 0 0 0.15 0.15 {}
T {ibias} -35 45 0 0 0.15 0.15 {}
T {pd} -35 65 0 0 0.15 0.15 {}
T {out} 15 -5 0 0 0.15 0.15 {}
T {@symname} -30 -55 0 0 0.2 0.2 {}
T {@name} 20 -55 0 0 0.2 0.2 {}
