v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -40 -60 40 -60 {}
L 4 40 -60 40 60 {}
L 4 40 60 -40 60 {}
L 4 -40 60 -40 -60 {}
L 7 -60 -40 -40 -40 {}
L 7 -60 -20 -40 -20 {}
L 7 -60 40 -40 40 {}
L 7 40 -40 60 -40 {}
L 7 40 -20 60 -20 {}
L 7 40 0 60 0 {}
L 7 40 20 60 20 {}
L 7 40 40 60 40 {}
B 5 -62.5 -42.5 -57.5 -37.5 {name=vrefp dir=inout}
B 5 -62.5 -22.5 -57.5 -17.5 {name=vrefn dir=inout}
B 5 -62.5 37.5 -57.5 42.5 {name=vss dir=inout}
B 5 57.5 -42.5 62.5 -37.5 {name=t9 dir=out}
B 5 57.5 -22.5 62.5 -17.5 {name=t11 dir=out}
B 5 57.5 -2.5 62.5 2.5 {name=t12 dir=out}
B 5 57.5 17.5 62.5 22.5 {name=t13 dir=out}
B 5 57.5 37.5 62.5 42.5 {name=t15 dir=out}
T {vrefp} -35 -45 0 0 0.15 0.15 {}
T {vrefn} -35 -25 0 0 0.15 0.15 {}
T {vss} -35 35 0 0 0.15 0.15 {}
T {t9} 35 -45 0 1 0.15 0.15 {}
T {t11} 35 -25 0 1 0.15 0.15 {}
T {t12} 35 -5 0 1 0.15 0.15 {}
T {t13} 35 15 0 1 0.15 0.15 {}
T {t15} 35 35 0 1 0.15 0.15 {}
T {@symname} -30 65 0 0 0.2 0.2 {}
T {@name} 0 -75 0 0 0.2 0.2 {}
