v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -40 -80 40 -80 {}
L 4 40 -80 40 80 {}
L 4 40 80 -40 80 {}
L 4 -40 80 -40 -80 {}
L 7 -60 -60 -40 -60 {}
L 7 -60 -30 -40 -30 {}
L 7 -60 0 -40 0 {}
L 7 -60 30 -40 30 {}
L 7 -60 60 -40 60 {}
L 7 -60 75 -40 75 {}
L 7 40 -60 60 -60 {}
L 7 40 -30 60 -30 {}
B 5 -62.5 -62.5 -57.5 -57.5 {name=vdd dir=inout}
B 5 -62.5 -32.5 -57.5 -27.5 {name=vss dir=inout}
B 5 -62.5 -2.5 -57.5 2.5 {name=a dir=inout}
B 5 -62.5 27.5 -57.5 32.5 {name=b dir=inout}
B 5 -62.5 57.5 -57.5 62.5 {name=chop dir=in}
B 5 -62.5 72.5 -57.5 77.5 {name=chop_n dir=in}
B 5 57.5 -62.5 62.5 -57.5 {name=p dir=inout}
B 5 57.5 -32.5 62.5 -27.5 {name=n dir=inout}
T {vdd} -35 -65 0 0 0.15 0.15 {}
T {vss} -35 -35 0 0 0.15 0.15 {}
T {a} -35 -5 0 0 0.15 0.15 {}
T {b} -35 25 0 0 0.15 0.15 {}
T {chop} -35 55 0 0 0.15 0.15 {}
T {chop_n} -35 70 0 0 0.15 0.15 {}
T {p} 35 -65 0 1 0.15 0.15 {}
T {n} 35 -35 0 1 0.15 0.15 {}
T {@symname} -30 85 0 0 0.2 0.2 {}
T {@name} 0 -95 0 0 0.2 0.2 {}
