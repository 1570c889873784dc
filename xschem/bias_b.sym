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
L 4 40 -40 40 40 {}
L 4 40 40 -40 40 {}
L 4 -40 40 -40 -40 {}
L 7 -60 -30 -40 -30 {}
L 7 -60 -10 -40 -10 {}
L 7 -60 10 -40 10 {}
L 7 60 0 40 0 {}
L 7 60 20 40 20 {}
L 7 60 40 40 40 {}
B 5 -62.5 -32.5 -57.5 -27.5 {name=vdd dir=inout}
B 5 -62.5 -12.5 -57.5 -7.5 {name=vss dir=inout}
B 5 -62.5 7.5 -57.5 12.5 {name=pd dir=in}
B 5 57.5 -2.5 62.5 2.5 {name=ibias3 dir=out}
B 5 57.5 17.5 62.5 22.5 {name=ibias4 dir=out}
B 5 57.5 37.5 62.5 42.5 {name=park dir=out}
T {vdd} -35 -35 0 0 0.15 0.15 {}
T {vss} -35 -15 0 0 0.15 0.15 {}
T {pd} -35 5 0 0 0.15 0.15 {}
T {ibias3} 5 -5 0 0 0.15 0.15 {}
T {ibias4} 5 15 0 0 0.15 0.15 {}
T {park} 5 35 0 0 0.15 0.15 {}
T {@symname} -30 -55 0 0 0.2 0.2 {}
T {@name} 20 -55 0 0 0.2 0.2 {}
