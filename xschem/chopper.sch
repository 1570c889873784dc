v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -600 -400 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -600 -370 0 0 {name=p2 lab=vss}
C {devices/iopin.sym} -600 -340 0 0 {name=p3 lab=a}
C {devices/iopin.sym} -600 -310 0 0 {name=p4 lab=b}
C {devices/ipin.sym} -600 -280 0 0 {name=p5 lab=chop}
C {devices/ipin.sym} -600 -250 0 0 {name=p6 lab=chop_n}
C {devices/iopin.sym} -600 -220 0 0 {name=p7 lab=p}
C {devices/iopin.sym} -600 -190 0 0 {name=p8 lab=n}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1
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
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=a}
C {devices/lab_pin.sym} 20 30 0 1 {name=l2 sig_type=std_logic lab=p}
C {devices/lab_pin.sym} -20 0 0 0 {name=l3 sig_type=std_logic lab=chop_n}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=M2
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
C {devices/lab_pin.sym} 420 -30 0 1 {name=l5 sig_type=std_logic lab=a}
C {devices/lab_pin.sym} 420 30 0 1 {name=l6 sig_type=std_logic lab=p}
C {devices/lab_pin.sym} 380 0 0 0 {name=l7 sig_type=std_logic lab=chop}
C {devices/lab_pin.sym} 420 0 0 1 {name=l8 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=M3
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
C {devices/lab_pin.sym} 20 270 0 1 {name=l9 sig_type=std_logic lab=b}
C {devices/lab_pin.sym} 20 330 0 1 {name=l10 sig_type=std_logic lab=n}
C {devices/lab_pin.sym} -20 300 0 0 {name=l11 sig_type=std_logic lab=chop_n}
C {devices/lab_pin.sym} 20 300 0 1 {name=l12 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 400 300 0 0 {name=M4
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
C {devices/lab_pin.sym} 420 270 0 1 {name=l13 sig_type=std_logic lab=b}
C {devices/lab_pin.sym} 420 330 0 1 {name=l14 sig_type=std_logic lab=n}
C {devices/lab_pin.sym} 380 300 0 0 {name=l15 sig_type=std_logic lab=chop}
C {devices/lab_pin.sym} 420 300 0 1 {name=l16 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=M5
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
C {devices/lab_pin.sym} 20 570 0 1 {name=l17 sig_type=std_logic lab=b}
C {devices/lab_pin.sym} 20 630 0 1 {name=l18 sig_type=std_logic lab=p}
C {devices/lab_pin.sym} -20 600 0 0 {name=l19 sig_type=std_logic lab=chop}
C {devices/lab_pin.sym} 20 600 0 1 {name=l20 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 400 600 0 0 {name=M6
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
C {devices/lab_pin.sym} 420 570 0 1 {name=l21 sig_type=std_logic lab=b}
C {devices/lab_pin.sym} 420 630 0 1 {name=l22 sig_type=std_logic lab=p}
C {devices/lab_pin.sym} 380 600 0 0 {name=l23 sig_type=std_logic lab=chop_n}
C {devices/lab_pin.sym} 420 600 0 1 {name=l24 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 900 0 0 {name=M7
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
C {devices/lab_pin.sym} 20 870 0 1 {name=l25 sig_type=std_logic lab=a}
C {devices/lab_pin.sym} 20 930 0 1 {name=l26 sig_type=std_logic lab=n}
C {devices/lab_pin.sym} -20 900 0 0 {name=l27 sig_type=std_logic lab=chop}
C {devices/lab_pin.sym} 20 900 0 1 {name=l28 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 400 900 0 0 {name=M8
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
C {devices/lab_pin.sym} 420 870 0 1 {name=l29 sig_type=std_logic lab=a}
C {devices/lab_pin.sym} 420 930 0 1 {name=l30 sig_type=std_logic lab=n}
C {devices/lab_pin.sym} 380 900 0 0 {name=l31 sig_type=std_logic lab=chop_n}
C {devices/lab_pin.sym} 420 900 0 1 {name=l32 sig_type=std_logic lab=vdd}
T {chop low: a to p and b to n} -200 0 0 0 0.2 0.2 {}
T {chop high: b to p and a to n, so the latch after it decides the other way} -200 600 0 0 0.2 0.2 {}
T {minimum switches, since each drives only a latch gate; a pair of the same sizes in each position} 600 0 0 0 0.2 0.2 {}
T {keeps the charge that the two positions inject equal} 600 30 0 0 0.2 0.2 {}
