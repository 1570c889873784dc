v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -40 -100 40 -100 {}
L 4 40 -100 40 100 {}
L 4 40 100 -40 100 {}
L 4 -40 100 -40 -100 {}
L 7 -60 -80 -40 -80 {}
L 7 -60 -50 -40 -50 {}
L 7 -60 -20 -40 -20 {}
L 7 -60 10 -40 10 {}
L 7 -60 40 -40 40 {}
L 7 -60 70 -40 70 {}
L 7 40 -80 60 -80 {}
B 5 -62.5 -82.5 -57.5 -77.5 {name=vdd dir=inout}
B 5 -62.5 -52.5 -57.5 -47.5 {name=vss dir=inout}
B 5 -62.5 -22.5 -57.5 -17.5 {name=vrefp dir=inout}
B 5 -62.5 7.5 -57.5 12.5 {name=vrefn dir=inout}
B 5 -62.5 37.5 -57.5 42.5 {name=discharge dir=in}
B 5 -62.5 67.5 -57.5 72.5 {name=dither dir=in}
B 5 57.5 -82.5 62.5 -77.5 {name=ramp dir=inout}
T {vdd} -35 -85 0 0 0.15 0.15 {}
T {vss} -35 -55 0 0 0.15 0.15 {}
T {vrefp} -35 -25 0 0 0.15 0.15 {}
T {vrefn} -35 5 0 0 0.15 0.15 {}
T {discharge} -35 35 0 0 0.15 0.15 {}
T {dither} -35 65 0 0 0.15 0.15 {}
T {ramp} 35 -85 0 1 0.15 0.15 {}
T {@symname} -30 105 0 0 0.2 0.2 {}
T {@name} 0 -115 0 0 0.2 0.2 {}
