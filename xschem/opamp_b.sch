v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -600 -400 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -600 -370 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -600 -340 0 0 {name=p3 lab=inp}
C {devices/ipin.sym} -600 -310 0 0 {name=p4 lab=inn}
C {devices/opin.sym} -600 -280 0 0 {name=p5 lab=out}
C {devices/ipin.sym} -600 -250 0 0 {name=p6 lab=ibias}
C {devices/ipin.sym} -600 -220 0 0 {name=p7 lab=pd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=M0
W=5.34
L=2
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
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 20 30 0 1 {name=l2 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -20 0 0 0 {name=l3 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=vss}
T {bias input diode, 3.5 uA, a third of the opamp width at every device but the output pair, so each node sits where it does there} 170 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 200 0 0 {name=M5
W=21.36
L=2
nf=4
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
C {devices/lab_pin.sym} 20 170 0 1 {name=l5 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 20 230 0 1 {name=l6 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -20 200 0 0 {name=l7 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 20 200 0 1 {name=l8 sig_type=std_logic lab=vss}
T {tail 4x, 14 uA} 170 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 400 0 0 {name=M6
W=5.34
L=2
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
C {devices/lab_pin.sym} 20 370 0 1 {name=l9 sig_type=std_logic lab=n6}
C {devices/lab_pin.sym} 20 430 0 1 {name=l10 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -20 400 0 0 {name=l11 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 20 400 0 1 {name=l12 sig_type=std_logic lab=vss}
T {3.5 uA for the pmos reference} 170 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 600 0 0 {name=M6C
W=2.67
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
C {devices/lab_pin.sym} 20 570 0 1 {name=l13 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 20 630 0 1 {name=l14 sig_type=std_logic lab=n6}
C {devices/lab_pin.sym} -20 600 0 0 {name=l15 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 20 600 0 1 {name=l16 sig_type=std_logic lab=vss}
T {cascode, holds m6 drain near m9 drain so m8 matches m9} 170 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 800 0 0 {name=M9
W=5.34
L=2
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
C {devices/lab_pin.sym} 20 770 0 1 {name=l17 sig_type=std_logic lab=gn}
C {devices/lab_pin.sym} 20 830 0 1 {name=l18 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -20 800 0 0 {name=l19 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 20 800 0 1 {name=l20 sig_type=std_logic lab=vss}
T {class-ab bias sink, 3.5 uA} 170 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1000 0 0 {name=M7
W=2.67
L=2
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
C {devices/lab_pin.sym} 20 970 0 1 {name=l21 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 20 1030 0 1 {name=l22 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -20 1000 0 0 {name=l23 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 20 1000 0 1 {name=l24 sig_type=std_logic lab=vss}
T {pmos stack sink, 1.8 uA} 170 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 0 0 0 {name=MPB
W=5.34
L=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 620 30 0 1 {name=l25 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 620 -30 0 1 {name=l26 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 580 0 0 0 {name=l27 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 620 0 0 1 {name=l28 sig_type=std_logic lab=vdd}
T {pmos reference diode, long for low gds} 770 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 200 0 0 {name=M8
W=5.34
L=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 620 230 0 1 {name=l29 sig_type=std_logic lab=gp}
C {devices/lab_pin.sym} 620 170 0 1 {name=l30 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 580 200 0 0 {name=l31 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 620 200 0 1 {name=l32 sig_type=std_logic lab=vdd}
T {class-ab bias source, 3.5 uA into gp} 770 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 400 0 0 {name=M10
W=2.67
L=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 620 430 0 1 {name=l33 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 620 370 0 1 {name=l34 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 580 400 0 0 {name=l35 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 620 400 0 1 {name=l36 sig_type=std_logic lab=vdd}
T {nmos stack source, 1.8 uA} 770 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 400 0 0 {name=M1
W=2.67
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
C {devices/lab_pin.sym} 1220 370 0 1 {name=l37 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 1220 430 0 1 {name=l38 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 1180 400 0 0 {name=l39 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 1220 400 0 1 {name=l40 sig_type=std_logic lab=vss}
T {W 1.34 um per 3.5 uA at L 0.5 um as the bias_b core, so gm follows 1/R} 1370 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 600 0 0 {name=M2
W=2.67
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
C {devices/lab_pin.sym} 1220 570 0 1 {name=l41 sig_type=std_logic lab=n2}
C {devices/lab_pin.sym} 1220 630 0 1 {name=l42 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 1180 600 0 0 {name=l43 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 1220 600 0 1 {name=l44 sig_type=std_logic lab=vss}
T {same as m1} 1370 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 0 0 0 {name=M1C
W=2.67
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
C {devices/lab_pin.sym} 1220 -30 0 1 {name=l45 sig_type=std_logic lab=nd}
C {devices/lab_pin.sym} 1220 30 0 1 {name=l46 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l47 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l48 sig_type=std_logic lab=vss}
T {cascode on vbn for first-stage gain} 1370 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 200 0 0 {name=M2C
W=2.67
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
C {devices/lab_pin.sym} 1220 170 0 1 {name=l49 sig_type=std_logic lab=gp}
C {devices/lab_pin.sym} 1220 230 0 1 {name=l50 sig_type=std_logic lab=n2}
C {devices/lab_pin.sym} 1180 200 0 0 {name=l51 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 1220 200 0 1 {name=l52 sig_type=std_logic lab=vss}
T {same as m1c} 1370 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 -400 0 0 {name=M3
W=10.68
L=1
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 -370 0 1 {name=l53 sig_type=std_logic lab=nd}
C {devices/lab_pin.sym} 1220 -430 0 1 {name=l54 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1180 -400 0 0 {name=l55 sig_type=std_logic lab=nd}
C {devices/lab_pin.sym} 1220 -400 0 1 {name=l56 sig_type=std_logic lab=vdd}
T {load, same density as mp so gp sits at nd} 1370 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 -200 0 0 {name=M4
W=10.68
L=1
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 -170 0 1 {name=l57 sig_type=std_logic lab=gp}
C {devices/lab_pin.sym} 1220 -230 0 1 {name=l58 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1180 -200 0 0 {name=l59 sig_type=std_logic lab=nd}
C {devices/lab_pin.sym} 1220 -200 0 1 {name=l60 sig_type=std_logic lab=vdd}
T {same as m3} 1370 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 -400 0 0 {name=MCP
W=2.67
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1820 -370 0 1 {name=l61 sig_type=std_logic lab=gn}
C {devices/lab_pin.sym} 1820 -430 0 1 {name=l62 sig_type=std_logic lab=gp}
C {devices/lab_pin.sym} 1780 -400 0 0 {name=l63 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 1820 -400 0 1 {name=l64 sig_type=std_logic lab=gp}
T {floating pair, own well} 1970 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1800 -200 0 0 {name=MCN
W=1.34
L=1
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
C {devices/lab_pin.sym} 1820 -230 0 1 {name=l65 sig_type=std_logic lab=gp}
C {devices/lab_pin.sym} 1820 -170 0 1 {name=l66 sig_type=std_logic lab=gn}
C {devices/lab_pin.sym} 1780 -200 0 0 {name=l67 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 1820 -200 0 1 {name=l68 sig_type=std_logic lab=vss}
T {floating pair} 1970 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 0 0 0 {name=MBP1
W=2.67
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1820 30 0 1 {name=l69 sig_type=std_logic lab=sp}
C {devices/lab_pin.sym} 1820 -30 0 1 {name=l70 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1780 0 0 0 {name=l71 sig_type=std_logic lab=sp}
C {devices/lab_pin.sym} 1820 0 0 1 {name=l72 sig_type=std_logic lab=vdd}
T {replica of one mp unit} 1970 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 200 0 0 {name=MBP2
W=2.67
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1820 230 0 1 {name=l73 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 1820 170 0 1 {name=l74 sig_type=std_logic lab=sp}
C {devices/lab_pin.sym} 1780 200 0 0 {name=l75 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 1820 200 0 1 {name=l76 sig_type=std_logic lab=sp}
T {replica of mcp, own well} 1970 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1800 400 0 0 {name=MBN1
W=1.34
L=1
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
C {devices/lab_pin.sym} 1820 370 0 1 {name=l77 sig_type=std_logic lab=sn}
C {devices/lab_pin.sym} 1820 430 0 1 {name=l78 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1780 400 0 0 {name=l79 sig_type=std_logic lab=sn}
C {devices/lab_pin.sym} 1820 400 0 1 {name=l80 sig_type=std_logic lab=vss}
T {replica of one mn unit} 1970 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1800 600 0 0 {name=MBN2
W=1.34
L=1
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
C {devices/lab_pin.sym} 1820 570 0 1 {name=l81 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 1820 630 0 1 {name=l82 sig_type=std_logic lab=sn}
C {devices/lab_pin.sym} 1780 600 0 0 {name=l83 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 1820 600 0 1 {name=l84 sig_type=std_logic lab=vss}
T {replica of mcn} 1970 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2400 -200 0 0 {name=MP
W=53.40
L=1
nf=10
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 2420 -170 0 1 {name=l85 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 2420 -230 0 1 {name=l86 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2380 -200 0 0 {name=l87 sig_type=std_logic lab=gp}
C {devices/lab_pin.sym} 2420 -200 0 1 {name=l88 sig_type=std_logic lab=vdd}
T {20 units, 47 uA quiescent at tt, twice the density of the opamp output, because pair B carries twice its load at vg} 2570 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2400 200 0 0 {name=MN
W=26.80
L=1
nf=10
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
C {devices/lab_pin.sym} 2420 170 0 1 {name=l89 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 2420 230 0 1 {name=l90 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2380 200 0 0 {name=l91 sig_type=std_logic lab=gn}
C {devices/lab_pin.sym} 2420 200 0 1 {name=l92 sig_type=std_logic lab=vss}
T {20 units} 2570 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2400 600 0 0 {name=RZ
W=1
L=50
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2400 570 0 1 {name=l93 sig_type=std_logic lab=gp}
C {devices/lab_pin.sym} 2400 630 0 1 {name=l94 sig_type=std_logic lab=cz}
C {devices/lab_pin.sym} 2380 600 0 0 {name=l95 sig_type=std_logic lab=vss}
T {nulling resistor, about 16 k, zero below the crossing in both integrators} 2440 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2400 800 0 0 {name=CC model=cap_mim_m3_1 W=14 L=14 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2400 770 0 1 {name=l96 sig_type=std_logic lab=cz}
C {devices/lab_pin.sym} 2400 830 0 1 {name=l97 sig_type=std_logic lab=out}
T {miller, 0.40 pF: less lifts the crossing of integrator4 and costs integrator3 its phase margin at ff_cold} 2440 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3000 0 0 0 {name=MS1
W=0.42
L=15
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
C {devices/lab_pin.sym} 3020 30 0 1 {name=l98 sig_type=std_logic lab=nstart}
C {devices/lab_pin.sym} 3020 -30 0 1 {name=l99 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2980 0 0 0 {name=l100 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3020 0 0 1 {name=l101 sig_type=std_logic lab=vdd}
T {start-up trickle into the vbn stack, about 0.2 uA} 3170 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3000 200 0 0 {name=MS2
W=0.42
L=15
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
C {devices/lab_pin.sym} 3020 230 0 1 {name=l102 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 3020 170 0 1 {name=l103 sig_type=std_logic lab=nstart}
C {devices/lab_pin.sym} 2980 200 0 0 {name=l104 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3020 200 0 1 {name=l105 sig_type=std_logic lab=vdd}
T {vbn and pb hold each other off from a cold start without it} 3170 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3600 -300 0 0 {name=MPD1
W=0.84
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
C {devices/lab_pin.sym} 3620 -270 0 1 {name=l200 sig_type=std_logic lab=pdb}
C {devices/lab_pin.sym} 3620 -330 0 1 {name=l201 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3580 -300 0 0 {name=l202 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} 3620 -300 0 1 {name=l203 sig_type=std_logic lab=vdd}
T {power-down inverter} 3730 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3600 0 0 0 {name=MPD2
W=0.42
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
C {devices/lab_pin.sym} 3620 -30 0 1 {name=l204 sig_type=std_logic lab=pdb}
C {devices/lab_pin.sym} 3620 30 0 1 {name=l205 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3580 0 0 0 {name=l206 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} 3620 0 0 1 {name=l207 sig_type=std_logic lab=vss}
T {power-down inverter} 3730 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4200 -300 0 0 {name=MPD3
W=0.42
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
C {devices/lab_pin.sym} 4220 -270 0 1 {name=l208 sig_type=std_logic lab=gp}
C {devices/lab_pin.sym} 4220 -330 0 1 {name=l209 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 4180 -300 0 0 {name=l210 sig_type=std_logic lab=pdb}
C {devices/lab_pin.sym} 4220 -300 0 1 {name=l211 sig_type=std_logic lab=vdd}
T {holds XMP off while powered down, since gp floats once the mirrors stop} 4330 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4800 -300 0 0 {name=MPD4
W=0.42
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
C {devices/lab_pin.sym} 4820 -270 0 1 {name=l212 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 4820 -330 0 1 {name=l213 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 4780 -300 0 0 {name=l214 sig_type=std_logic lab=pdb}
C {devices/lab_pin.sym} 4820 -300 0 1 {name=l215 sig_type=std_logic lab=vdd}
T {holds XMCP off, gp and vbp at vdd} 4930 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4200 0 0 0 {name=MPD5
W=0.42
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
C {devices/lab_pin.sym} 4220 -30 0 1 {name=l216 sig_type=std_logic lab=gn}
C {devices/lab_pin.sym} 4220 30 0 1 {name=l217 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 4180 0 0 0 {name=l218 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} 4220 0 0 1 {name=l219 sig_type=std_logic lab=vss}
T {holds XMN off while powered down} 4330 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4800 0 0 0 {name=MPD6
W=0.42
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
C {devices/lab_pin.sym} 4820 -30 0 1 {name=l220 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 4820 30 0 1 {name=l221 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 4780 0 0 0 {name=l222 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} 4820 0 0 1 {name=l223 sig_type=std_logic lab=vss}
T {takes the start-up trickle, so the cascodes and XMCN stay off} 4930 -20 0 0 0.2 0.2 {}
