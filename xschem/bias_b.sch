v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -500 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 -470 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -400 -440 0 0 {name=p3 lab=pd}
C {devices/opin.sym} -340 -410 0 0 {name=p4 lab=ibias3}
C {devices/opin.sym} -340 -380 0 0 {name=p5 lab=ibias4}
C {devices/opin.sym} -340 -350 0 0 {name=p6 lab=park}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -300 0 0 {name=M3
W=10.68
L=4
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
C {devices/lab_pin.sym} 20 -330 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 -270 0 1 {name=l2 sig_type=std_logic lab=ngate}
C {devices/lab_pin.sym} -20 -300 0 0 {name=l3 sig_type=std_logic lab=pgate}
C {devices/lab_pin.sym} 20 -300 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {a third of the bias cell in every width, R1 three times, so every node sits where it does there} 130 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 -300 0 0 {name=M4
W=10.68
L=4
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
C {devices/lab_pin.sym} 620 -330 0 1 {name=l5 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 620 -270 0 1 {name=l6 sig_type=std_logic lab=pgate}
C {devices/lab_pin.sym} 580 -300 0 0 {name=l7 sig_type=std_logic lab=pgate}
C {devices/lab_pin.sym} 620 -300 0 1 {name=l8 sig_type=std_logic lab=vdd}
T {mirror diode, sized as M3} 730 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=M1
W=1.34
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
C {devices/lab_pin.sym} 20 -30 0 1 {name=l9 sig_type=std_logic lab=ngate}
C {devices/lab_pin.sym} 20 30 0 1 {name=l10 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -20 0 0 0 {name=l11 sig_type=std_logic lab=ngate}
C {devices/lab_pin.sym} 20 0 0 1 {name=l12 sig_type=std_logic lab=vss}
T {1x core, W 1.34 um per 3.5 uA at L 0.5 um as the opamp_b pair} 130 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 0 0 0 {name=M2
W=5.36
L=0.5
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
C {devices/lab_pin.sym} 620 -30 0 1 {name=l13 sig_type=std_logic lab=pgate}
C {devices/lab_pin.sym} 620 30 0 1 {name=l14 sig_type=std_logic lab=rtop}
C {devices/lab_pin.sym} 580 0 0 0 {name=l15 sig_type=std_logic lab=ngate}
C {devices/lab_pin.sym} 620 0 0 1 {name=l16 sig_type=std_logic lab=vss}
T {4x core, fingers as M1} 730 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 620 200 0 0 {name=R1
W=1
L=60
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 620 170 0 1 {name=l17 sig_type=std_logic lab=rtop}
C {devices/lab_pin.sym} 620 230 0 1 {name=l18 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 600 200 0 0 {name=l19 sig_type=std_logic lab=vss}
T {about 20 kohm, sets 3.5 uA at tt} 660 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 -300 0 0 {name=M5
W=10.68
L=4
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
C {devices/lab_pin.sym} 1220 -330 0 1 {name=l20 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1220 -270 0 1 {name=l21 sig_type=std_logic lab=ibias3}
C {devices/lab_pin.sym} 1180 -300 0 0 {name=l22 sig_type=std_logic lab=pgate}
C {devices/lab_pin.sym} 1220 -300 0 1 {name=l23 sig_type=std_logic lab=vdd}
T {into the integrator-3 amplifier} 1330 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 0 0 0 {name=M6
W=10.68
L=4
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
C {devices/lab_pin.sym} 1220 -30 0 1 {name=l24 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1220 30 0 1 {name=l25 sig_type=std_logic lab=ibias4}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l26 sig_type=std_logic lab=pgate}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l27 sig_type=std_logic lab=vdd}
T {into the integrator-4 amplifier} 1330 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 400 0 0 {name=M7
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
C {devices/lab_pin.sym} 20 370 0 1 {name=l28 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 430 0 1 {name=l29 sig_type=std_logic lab=pullup}
C {devices/lab_pin.sym} -20 400 0 0 {name=l30 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} 20 400 0 1 {name=l31 sig_type=std_logic lab=vdd}
T {weak pull-up with M8 as in the bias cell, its gate on pd so power-down stops it} 130 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 600 0 0 {name=M8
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
C {devices/lab_pin.sym} 20 570 0 1 {name=l32 sig_type=std_logic lab=pullup}
C {devices/lab_pin.sym} 20 630 0 1 {name=l33 sig_type=std_logic lab=kick}
C {devices/lab_pin.sym} -20 600 0 0 {name=l34 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 600 0 1 {name=l35 sig_type=std_logic lab=vdd}
T {L 15 um because the ss model bin at L 20 um stops ngspice} 130 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 800 0 0 {name=M9
W=4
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
C {devices/lab_pin.sym} 20 770 0 1 {name=l36 sig_type=std_logic lab=kick}
C {devices/lab_pin.sym} 20 830 0 1 {name=l37 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -20 800 0 0 {name=l38 sig_type=std_logic lab=ngate}
C {devices/lab_pin.sym} 20 800 0 1 {name=l39 sig_type=std_logic lab=vss}
T {turns the start-up off once ngate is up} 130 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 600 0 0 {name=M10
W=1
L=0.5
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
C {devices/lab_pin.sym} 620 570 0 1 {name=l40 sig_type=std_logic lab=pgate}
C {devices/lab_pin.sym} 620 630 0 1 {name=l41 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 580 600 0 0 {name=l42 sig_type=std_logic lab=kick}
C {devices/lab_pin.sym} 620 600 0 1 {name=l43 sig_type=std_logic lab=vss}
T {pulls pgate down from the zero-current state} 730 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -300 0 0 {name=MI1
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
C {devices/lab_pin.sym} 1820 -330 0 1 {name=l44 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1820 -270 0 1 {name=l45 sig_type=std_logic lab=pdb}
C {devices/lab_pin.sym} 1780 -300 0 0 {name=l46 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} 1820 -300 0 1 {name=l47 sig_type=std_logic lab=vdd}
T {power-down inverter} 1930 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 0 0 0 {name=MI2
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
C {devices/lab_pin.sym} 1820 -30 0 1 {name=l48 sig_type=std_logic lab=pdb}
C {devices/lab_pin.sym} 1820 30 0 1 {name=l49 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1780 0 0 0 {name=l50 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} 1820 0 0 1 {name=l51 sig_type=std_logic lab=vss}
T {power-down inverter} 1930 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 400 0 0 {name=MS1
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
C {devices/lab_pin.sym} 1820 370 0 1 {name=l52 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1820 430 0 1 {name=l53 sig_type=std_logic lab=pgate}
C {devices/lab_pin.sym} 1780 400 0 0 {name=l54 sig_type=std_logic lab=pdb}
C {devices/lab_pin.sym} 1820 400 0 1 {name=l55 sig_type=std_logic lab=vdd}
T {power-down: lifts pgate to vdd, so every pmos of the core and both outputs stop} 1930 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 600 0 0 {name=MS2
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
C {devices/lab_pin.sym} 1820 570 0 1 {name=l56 sig_type=std_logic lab=ngate}
C {devices/lab_pin.sym} 1820 630 0 1 {name=l57 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1780 600 0 0 {name=l58 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} 1820 600 0 1 {name=l59 sig_type=std_logic lab=vss}
T {power-down: holds the core nmos off} 1930 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 800 0 0 {name=MS3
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
C {devices/lab_pin.sym} 1820 770 0 1 {name=l60 sig_type=std_logic lab=kick}
C {devices/lab_pin.sym} 1820 830 0 1 {name=l61 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1780 800 0 0 {name=l62 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} 1820 800 0 1 {name=l63 sig_type=std_logic lab=vss}
T {power-down: keeps M10 from fighting MS1} 1930 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 400 0 0 {name=MS4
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
C {devices/lab_pin.sym} 2420 370 0 1 {name=l64 sig_type=std_logic lab=ibias3}
C {devices/lab_pin.sym} 2420 430 0 1 {name=l65 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2380 400 0 0 {name=l66 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} 2420 400 0 1 {name=l67 sig_type=std_logic lab=vss}
T {power-down: parks the amplifier bias input at vss, so none of its mirrors floats} 2530 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 600 0 0 {name=MS5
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
C {devices/lab_pin.sym} 2420 570 0 1 {name=l68 sig_type=std_logic lab=ibias4}
C {devices/lab_pin.sym} 2420 630 0 1 {name=l69 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2380 600 0 0 {name=l70 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} 2420 600 0 1 {name=l71 sig_type=std_logic lab=vss}
T {as MS4} 2530 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3000 -300 0 0 {name=M11
W=10.68
L=4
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
C {devices/lab_pin.sym} 3020 -330 0 1 {name=l72 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3020 -270 0 1 {name=l73 sig_type=std_logic lab=ramp}
C {devices/lab_pin.sym} 2980 -300 0 0 {name=l74 sig_type=std_logic lab=pgate}
C {devices/lab_pin.sym} 3020 -300 0 1 {name=l75 sig_type=std_logic lab=vdd}
T {as M5, charges CD once the core carries its current} 3130 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3000 0 0 0 {name=CD model=cap_mim_m3_1 W=31.5 L=31.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 3000 -30 0 1 {name=l76 sig_type=std_logic lab=ramp}
C {devices/lab_pin.sym} 3000 30 0 1 {name=l77 sig_type=std_logic lab=vss}
T {2 pF, park falls about 0.5 us after the bias current is up, so the amplifiers are alive before the integrators let go} 3040 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3000 400 0 0 {name=MS6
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
C {devices/lab_pin.sym} 3020 370 0 1 {name=l78 sig_type=std_logic lab=ramp}
C {devices/lab_pin.sym} 3020 430 0 1 {name=l79 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2980 400 0 0 {name=l80 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} 3020 400 0 1 {name=l81 sig_type=std_logic lab=vss}
T {power-down: empties CD, so park rises with pd} 3130 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3600 -300 0 0 {name=MI3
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
C {devices/lab_pin.sym} 3620 -330 0 1 {name=l82 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3620 -270 0 1 {name=l83 sig_type=std_logic lab=park}
C {devices/lab_pin.sym} 3580 -300 0 0 {name=l84 sig_type=std_logic lab=ramp}
C {devices/lab_pin.sym} 3620 -300 0 1 {name=l85 sig_type=std_logic lab=vdd}
T {park inverter, high while CD is low} 3730 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3600 0 0 0 {name=MI4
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
C {devices/lab_pin.sym} 3620 -30 0 1 {name=l86 sig_type=std_logic lab=park}
C {devices/lab_pin.sym} 3620 30 0 1 {name=l87 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3580 0 0 0 {name=l88 sig_type=std_logic lab=ramp}
C {devices/lab_pin.sym} 3620 0 0 1 {name=l89 sig_type=std_logic lab=vss}
T {park inverter} 3730 -20 0 0 0.2 0.2 {}
C {devices/capa.sym} 1200 300 0 0 {name=C1
m=1
value=10f
footprint=1206
device="wire estimate"}
C {devices/lab_pin.sym} 1200 270 0 1 {name=l90 sig_type=std_logic lab=pgate}
C {devices/lab_pin.sym} 1200 330 0 1 {name=l91 sig_type=std_logic lab=vss}
T {wire estimate} 1230 290 0 0 0.2 0.2 {}
C {devices/capa.sym} 1400 300 0 0 {name=C2
m=1
value=5f
footprint=1206
device="wire estimate"}
C {devices/lab_pin.sym} 1400 270 0 1 {name=l92 sig_type=std_logic lab=ngate}
C {devices/lab_pin.sym} 1400 330 0 1 {name=l93 sig_type=std_logic lab=vss}
T {wire estimate} 1430 290 0 0 0.2 0.2 {}
C {devices/capa.sym} 1200 500 0 0 {name=C3
m=1
value=50f
footprint=1206
device="wire estimate"}
C {devices/lab_pin.sym} 1200 470 0 1 {name=l94 sig_type=std_logic lab=ibias3}
C {devices/lab_pin.sym} 1200 530 0 1 {name=l95 sig_type=std_logic lab=vss}
T {wire estimate} 1230 490 0 0 0.2 0.2 {}
C {devices/capa.sym} 1400 500 0 0 {name=C4
m=1
value=50f
footprint=1206
device="wire estimate"}
C {devices/lab_pin.sym} 1400 470 0 1 {name=l96 sig_type=std_logic lab=ibias4}
C {devices/lab_pin.sym} 1400 530 0 1 {name=l97 sig_type=std_logic lab=vss}
T {wire estimate} 1430 490 0 0 0.2 0.2 {}
C {devices/capa.sym} 1400 700 0 0 {name=C5
m=1
value=5f
footprint=1206
device="wire estimate"}
C {devices/lab_pin.sym} 1400 670 0 1 {name=l98 sig_type=std_logic lab=pdb}
C {devices/lab_pin.sym} 1400 730 0 1 {name=l99 sig_type=std_logic lab=vss}
T {wire estimate} 1430 690 0 0 0.2 0.2 {}
C {devices/capa.sym} 1600 700 0 0 {name=C6
m=1
value=5f
footprint=1206
device="wire estimate"}
C {devices/lab_pin.sym} 1600 670 0 1 {name=l100 sig_type=std_logic lab=ramp}
C {devices/lab_pin.sym} 1600 730 0 1 {name=l101 sig_type=std_logic lab=vss}
T {wire estimate} 1630 690 0 0 0.2 0.2 {}
