v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -40 -120 40 -120 {}
L 4 40 -120 40 120 {}
L 4 40 120 -40 120 {}
L 4 -40 120 -40 -120 {}
L 7 -60 -100 -40 -100 {}
L 7 -60 -75 -40 -75 {}
L 7 -60 -50 -40 -50 {}
L 7 -60 -25 -40 -25 {}
L 7 -60 0 -40 0 {}
L 7 -60 25 -40 25 {}
L 7 -60 50 -40 50 {}
L 7 -60 75 -40 75 {}
L 7 40 -100 60 -100 {}
L 7 40 -75 60 -75 {}
B 5 -62.5 -102.5 -57.5 -97.5 {name=vdd dir=inout}
B 5 -62.5 -77.5 -57.5 -72.5 {name=vss dir=inout}
B 5 -62.5 -52.5 -57.5 -47.5 {name=vrefp dir=inout}
B 5 -62.5 -27.5 -57.5 -22.5 {name=vrefn dir=inout}
B 5 -62.5 -2.5 -57.5 2.5 {name=tlow dir=in}
B 5 -62.5 22.5 -57.5 27.5 {name=thigh dir=in}
B 5 -62.5 47.5 -57.5 52.5 {name=clk dir=in}
B 5 -62.5 72.5 -57.5 77.5 {name=discharge dir=in}
B 5 57.5 -102.5 62.5 -97.5 {name=low dir=out}
B 5 57.5 -77.5 62.5 -72.5 {name=high dir=out}
T {vdd} -35 -105 0 0 0.15 0.15 {}
T {vss} -35 -80 0 0 0.15 0.15 {}
T {vrefp} -35 -55 0 0 0.15 0.15 {}
T {vrefn} -35 -30 0 0 0.15 0.15 {}
T {tlow} -35 -5 0 0 0.15 0.15 {}
T {thigh} -35 20 0 0 0.15 0.15 {}
T {clk} -35 45 0 0 0.15 0.15 {}
T {discharge} -35 70 0 0 0.15 0.15 {}
T {low} 35 -105 0 1 0.15 0.15 {}
T {high} 35 -80 0 1 0.15 0.15 {}
T {@symname} -30 125 0 0 0.2 0.2 {}
T {@name} 0 -135 0 0 0.2 0.2 {}
