v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 300 0 0 {name=M1
W=6
L=0.5
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 20 270 0 1 {name=l1 sig_type=std_logic lab=dp}
C {devices/lab_pin.sym} 20 330 0 1 {name=l2 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} -20 300 0 0 {name=l3 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 20 300 0 1 {name=l4 sig_type=std_logic lab=vss}
T {lvt to work at a 0.75 V tap at ss_cold, 3 um2 each for about 4.5 mV offset sigma, no larger because its channel charge kicks the shared input} 30 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 300 0 0 {name=M2
W=6
L=0.5
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 420 270 0 1 {name=l5 sig_type=std_logic lab=dn}
C {devices/lab_pin.sym} 420 330 0 1 {name=l6 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 380 300 0 0 {name=l7 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 420 300 0 1 {name=l8 sig_type=std_logic lab=vss}
T {matched to M1} 430 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 500 0 0 {name=M0
W=0.42
L=6
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 220 470 0 1 {name=l9 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 220 530 0 1 {name=l10 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 180 500 0 0 {name=l11 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 220 500 0 1 {name=l12 sig_type=std_logic lab=vss}
T {weak long tail, the slow drain slew keeps the kick of the neighbours on a shared 300 Ohm input below 1 mV} 230 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 100 0 0 {name=M3
W=2
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 70 0 1 {name=l13 sig_type=std_logic lab=op}
C {devices/lab_pin.sym} 20 130 0 1 {name=l14 sig_type=std_logic lab=dp}
C {devices/lab_pin.sym} -20 100 0 0 {name=l15 sig_type=std_logic lab=on}
C {devices/lab_pin.sym} 20 100 0 1 {name=l16 sig_type=std_logic lab=vss}
T {minimum length for fast regeneration} 30 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 100 0 0 {name=M4
W=2
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 420 70 0 1 {name=l17 sig_type=std_logic lab=on}
C {devices/lab_pin.sym} 420 130 0 1 {name=l18 sig_type=std_logic lab=dn}
C {devices/lab_pin.sym} 380 100 0 0 {name=l19 sig_type=std_logic lab=op}
C {devices/lab_pin.sym} 420 100 0 1 {name=l20 sig_type=std_logic lab=vss}
T {matched to M3} 430 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -100 0 0 {name=M5
W=2
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -70 0 1 {name=l21 sig_type=std_logic lab=op}
C {devices/lab_pin.sym} 20 -130 0 1 {name=l22 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 -100 0 0 {name=l23 sig_type=std_logic lab=on}
C {devices/lab_pin.sym} 20 -100 0 1 {name=l24 sig_type=std_logic lab=vdd}
T {latch pull-up, equal to M3} 30 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -100 0 0 {name=M6
W=2
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 420 -70 0 1 {name=l25 sig_type=std_logic lab=on}
C {devices/lab_pin.sym} 420 -130 0 1 {name=l26 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 380 -100 0 0 {name=l27 sig_type=std_logic lab=op}
C {devices/lab_pin.sym} 420 -100 0 1 {name=l28 sig_type=std_logic lab=vdd}
T {matched to M5} 430 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -400 500 0 0 {name=M27
W=6
L=0.5
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} -380 470 0 1 {name=l29 sig_type=std_logic lab=kd}
C {devices/lab_pin.sym} -380 530 0 1 {name=l30 sig_type=std_logic lab=kd}
C {devices/lab_pin.sym} -420 500 0 0 {name=l31 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} -380 500 0 1 {name=l32 sig_type=std_logic lab=vss}
T {copy of M1, its channel holds in reset the charge that M1 takes in evaluation} -370 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 500 0 0 {name=M28
W=6
L=0.5
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 820 470 0 1 {name=l33 sig_type=std_logic lab=kd}
C {devices/lab_pin.sym} 820 530 0 1 {name=l34 sig_type=std_logic lab=kd}
C {devices/lab_pin.sym} 780 500 0 0 {name=l35 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 820 500 0 1 {name=l36 sig_type=std_logic lab=vss}
T {copy of M2} 830 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -800 700 0 0 {name=M29
W=0.42
L=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} -780 730 0 1 {name=l37 sig_type=std_logic lab=kd}
C {devices/lab_pin.sym} -780 670 0 1 {name=l38 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -820 700 0 0 {name=l39 sig_type=std_logic lab=setn}
C {devices/lab_pin.sym} -780 700 0 1 {name=l40 sig_type=std_logic lab=vdd}
T {kd rises slowly once the latch is set or reset, so the charge returns after the decision and in a slow ramp that spares the shared input} -770 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -400 700 0 0 {name=M30
W=0.42
L=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} -380 730 0 1 {name=l41 sig_type=std_logic lab=kd}
C {devices/lab_pin.sym} -380 670 0 1 {name=l42 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -420 700 0 0 {name=l43 sig_type=std_logic lab=resetn}
C {devices/lab_pin.sym} -380 700 0 1 {name=l44 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} -800 900 0 0 {name=M31
W=1
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} -780 870 0 1 {name=l45 sig_type=std_logic lab=kd}
C {devices/lab_pin.sym} -780 930 0 1 {name=l46 sig_type=std_logic lab=kx}
C {devices/lab_pin.sym} -820 900 0 0 {name=l47 sig_type=std_logic lab=setn}
C {devices/lab_pin.sym} -780 900 0 1 {name=l48 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -400 900 0 0 {name=M32
W=1
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} -380 870 0 1 {name=l49 sig_type=std_logic lab=kx}
C {devices/lab_pin.sym} -380 930 0 1 {name=l50 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -420 900 0 0 {name=l51 sig_type=std_logic lab=resetn}
C {devices/lab_pin.sym} -380 900 0 1 {name=l52 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -800 1100 0 0 {name=M33
W=0.55
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} -780 1070 0 1 {name=l53 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} -780 1130 0 1 {name=l54 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} -820 1100 0 0 {name=l55 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} -780 1100 0 1 {name=l56 sig_type=std_logic lab=vss}
T {returns the charge that the falling tail draws before the decision, sized on the trip point at taps 0.75 to 1.05 V} -770 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -400 1100 0 0 {name=M34
W=0.55
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} -380 1070 0 1 {name=l57 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} -380 1130 0 1 {name=l58 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} -420 1100 0 0 {name=l59 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} -380 1100 0 1 {name=l60 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} -400 -100 0 0 {name=M7
W=1
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} -380 -70 0 1 {name=l61 sig_type=std_logic lab=op}
C {devices/lab_pin.sym} -380 -130 0 1 {name=l62 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -420 -100 0 0 {name=l63 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} -380 -100 0 1 {name=l64 sig_type=std_logic lab=vdd}
T {reset in 81 ns, size not critical} -370 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 -100 0 0 {name=M8
W=1
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 820 -70 0 1 {name=l65 sig_type=std_logic lab=on}
C {devices/lab_pin.sym} 820 -130 0 1 {name=l66 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 780 -100 0 0 {name=l67 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 820 -100 0 1 {name=l68 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} -400 100 0 0 {name=M9
W=1
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} -380 130 0 1 {name=l69 sig_type=std_logic lab=dp}
C {devices/lab_pin.sym} -380 70 0 1 {name=l70 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -420 100 0 0 {name=l71 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} -380 100 0 1 {name=l72 sig_type=std_logic lab=vdd}
T {drains also reset to clear the previous decision} -370 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 100 0 0 {name=M10
W=1
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 820 130 0 1 {name=l73 sig_type=std_logic lab=dn}
C {devices/lab_pin.sym} 820 70 0 1 {name=l74 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 780 100 0 0 {name=l75 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 820 100 0 1 {name=l76 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -300 0 0 {name=M11
W=1
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 -270 0 1 {name=l77 sig_type=std_logic lab=opb}
C {devices/lab_pin.sym} 1220 -330 0 1 {name=l78 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1180 -300 0 0 {name=l79 sig_type=std_logic lab=op}
C {devices/lab_pin.sym} 1220 -300 0 1 {name=l80 sig_type=std_logic lab=vdd}
T {op and on see one inverter each, a load that does not depend on the latch state} 1230 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -100 0 0 {name=M12
W=0.5
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 -130 0 1 {name=l81 sig_type=std_logic lab=opb}
C {devices/lab_pin.sym} 1220 -70 0 1 {name=l82 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1180 -100 0 0 {name=l83 sig_type=std_logic lab=op}
C {devices/lab_pin.sym} 1220 -100 0 1 {name=l84 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1200 100 0 0 {name=M13
W=1
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 130 0 1 {name=l85 sig_type=std_logic lab=onb}
C {devices/lab_pin.sym} 1220 70 0 1 {name=l86 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1180 100 0 0 {name=l87 sig_type=std_logic lab=on}
C {devices/lab_pin.sym} 1220 100 0 1 {name=l88 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1200 300 0 0 {name=M14
W=0.5
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 270 0 1 {name=l89 sig_type=std_logic lab=onb}
C {devices/lab_pin.sym} 1220 330 0 1 {name=l90 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1180 300 0 0 {name=l91 sig_type=std_logic lab=on}
C {devices/lab_pin.sym} 1220 300 0 1 {name=l92 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -300 0 0 {name=M15
W=1
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1620 -270 0 1 {name=l93 sig_type=std_logic lab=setn}
C {devices/lab_pin.sym} 1620 -330 0 1 {name=l94 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1580 -300 0 0 {name=l95 sig_type=std_logic lab=opb}
C {devices/lab_pin.sym} 1620 -300 0 1 {name=l96 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1600 -100 0 0 {name=M16
W=0.5
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1620 -130 0 1 {name=l97 sig_type=std_logic lab=setn}
C {devices/lab_pin.sym} 1620 -70 0 1 {name=l98 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1580 -100 0 0 {name=l99 sig_type=std_logic lab=opb}
C {devices/lab_pin.sym} 1620 -100 0 1 {name=l100 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1600 100 0 0 {name=M17
W=1
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1620 130 0 1 {name=l101 sig_type=std_logic lab=resetn}
C {devices/lab_pin.sym} 1620 70 0 1 {name=l102 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1580 100 0 0 {name=l103 sig_type=std_logic lab=onb}
C {devices/lab_pin.sym} 1620 100 0 1 {name=l104 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1600 300 0 0 {name=M18
W=0.5
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1620 270 0 1 {name=l105 sig_type=std_logic lab=resetn}
C {devices/lab_pin.sym} 1620 330 0 1 {name=l106 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1580 300 0 0 {name=l107 sig_type=std_logic lab=onb}
C {devices/lab_pin.sym} 1620 300 0 1 {name=l108 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2000 -300 0 0 {name=M19
W=1
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2020 -270 0 1 {name=l109 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 2020 -330 0 1 {name=l110 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1980 -300 0 0 {name=l111 sig_type=std_logic lab=setn}
C {devices/lab_pin.sym} 2020 -300 0 1 {name=l112 sig_type=std_logic lab=vdd}
T {nand latch holds q through reset, drives one buf_2} 2030 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 -300 0 0 {name=M20
W=1
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2420 -270 0 1 {name=l113 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 2420 -330 0 1 {name=l114 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2380 -300 0 0 {name=l115 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 2420 -300 0 1 {name=l116 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2000 -100 0 0 {name=M21
W=1
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2020 -130 0 1 {name=l117 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 2020 -70 0 1 {name=l118 sig_type=std_logic lab=nq}
C {devices/lab_pin.sym} 1980 -100 0 0 {name=l119 sig_type=std_logic lab=setn}
C {devices/lab_pin.sym} 2020 -100 0 1 {name=l120 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2400 -100 0 0 {name=M22
W=1
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2420 -130 0 1 {name=l121 sig_type=std_logic lab=nq}
C {devices/lab_pin.sym} 2420 -70 0 1 {name=l122 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2380 -100 0 0 {name=l123 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 2420 -100 0 1 {name=l124 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2000 100 0 0 {name=M23
W=1
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2020 130 0 1 {name=l125 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 2020 70 0 1 {name=l126 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1980 100 0 0 {name=l127 sig_type=std_logic lab=resetn}
C {devices/lab_pin.sym} 2020 100 0 1 {name=l128 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2400 100 0 0 {name=M24
W=1
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2420 130 0 1 {name=l129 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 2420 70 0 1 {name=l130 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2380 100 0 0 {name=l131 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 2420 100 0 1 {name=l132 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2000 300 0 0 {name=M25
W=1
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2020 270 0 1 {name=l133 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 2020 330 0 1 {name=l134 sig_type=std_logic lab=nqb}
C {devices/lab_pin.sym} 1980 300 0 0 {name=l135 sig_type=std_logic lab=resetn}
C {devices/lab_pin.sym} 2020 300 0 1 {name=l136 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2400 300 0 0 {name=M26
W=1
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2420 270 0 1 {name=l137 sig_type=std_logic lab=nqb}
C {devices/lab_pin.sym} 2420 330 0 1 {name=l138 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2380 300 0 0 {name=l139 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 2420 300 0 1 {name=l140 sig_type=std_logic lab=vss}
C {devices/iopin.sym} -800 -400 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -800 -370 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -800 -340 0 0 {name=p3 lab=clk}
C {devices/ipin.sym} -800 -310 0 0 {name=p4 lab=inp}
C {devices/ipin.sym} -800 -280 0 0 {name=p5 lab=inn}
C {devices/opin.sym} -800 -250 0 0 {name=p6 lab=q}
C {devices/opin.sym} -800 -220 0 0 {name=p7 lab=qb}
