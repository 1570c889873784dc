v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -600 -400 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -600 -370 0 0 {name=p2 lab=vss}
C {devices/iopin.sym} -600 -340 0 0 {name=p3 lab=vrefp}
C {devices/iopin.sym} -600 -310 0 0 {name=p4 lab=vrefn}
C {devices/ipin.sym} -600 -280 0 0 {name=p5 lab=discharge}
C {devices/ipin.sym} -600 -250 0 0 {name=p6 lab=dither}
C {devices/iopin.sym} -600 -220 0 0 {name=p7 lab=ramp}
C {sky130_fd_pr/res_high_po_1p41.sym} -200 300 0 0 {name=RT[102:0]
L=15.82
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} -200 270 0 1 {name=l1 sig_type=std_logic lab=vrefp,rt[101:0]}
C {devices/lab_pin.sym} -200 330 0 1 {name=l2 sig_type=std_logic lab=rt[101:0],ramp}
C {devices/lab_pin.sym} -220 300 0 0 {name=l3 sig_type=std_logic lab=vss}
T {103 units of rd1's unit, W 1.41 L 15.82, 403.9 k at tt, so R C is 12.4 rd1 c1} -160 280 0 0 0.2 0.2 {}
T {103 sets about 50 periods between t9 and t15, with the ramp's own load about 2 % of C} -160 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 300 0 0 {name=CT[2:0] model=cap_mim_m3_1 W=40 L=40 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 270 0 1 {name=l4 sig_type=std_logic lab=ramp}
C {devices/lab_pin.sym} 200 330 0 1 {name=l5 sig_type=std_logic lab=vrefn}
T {three plates of c1's size, 9.67 pF, so the replica tracks c1 in area and edge; three draws average its mismatch} 240 340 0 0 0.2 0.2 {}
T {top plate on ramp, bottom plate and its substrate load on vrefn, the rail the ramp starts from} 240 370 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 300 0 0 {name=M1
W=2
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
C {devices/lab_pin.sym} 620 270 0 1 {name=l6 sig_type=std_logic lab=ramp}
C {devices/lab_pin.sym} 620 330 0 1 {name=l7 sig_type=std_logic lab=vrefn}
C {devices/lab_pin.sym} 580 300 0 0 {name=l8 sig_type=std_logic lab=discharge}
C {devices/lab_pin.sym} 620 300 0 1 {name=l9 sig_type=std_logic lab=vss}
T {reset switch, 2.4 k at ss_hot, so Ron C is 26 ns and the 1.2 V step settles to 10 uV in 300 ns of the 1.3 us hold} 630 340 0 0 0.2 0.2 {}
T {L 0.5 keeps the off current at 85 C near 2 pA against 1.1 uA of charge current at t15; its channel charge moves the start level only} 630 370 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} -200 700 0 0 {name=RD[32:0]
L=15.82
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} -200 670 0 1 {name=l10 sig_type=std_logic lab=vrefp,rd[31:0]}
C {devices/lab_pin.sym} -200 730 0 1 {name=l11 sig_type=std_logic lab=rd[31:0],dbottom}
C {devices/lab_pin.sym} -220 700 0 0 {name=l12 sig_type=std_logic lab=vss}
T {dither string, 33 units, so Gd/G = 103/33 = 3.12 and the ramp gains 3.12 k periods for k periods switched in} -160 680 0 0 0.2 0.2 {}
T {k cycles 0 to 7 over the runs, so the t9 crossing steps through eight phases 0.12 T apart and eight runs resolve 1/8 count} -160 710 0 0 0.2 0.2 {}
T {a step of a whole period plus 1/8 keeps the string short; at k = 7 the ramp stands where 29 undithered periods leave it, short of t9 (35 at ff_cold)} -160 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 700 0 0 {name=M2
W=20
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
C {devices/lab_pin.sym} 220 670 0 1 {name=l13 sig_type=std_logic lab=dbottom}
C {devices/lab_pin.sym} 220 730 0 1 {name=l14 sig_type=std_logic lab=ramp}
C {devices/lab_pin.sym} 180 700 0 0 {name=l15 sig_type=std_logic lab=dither}
C {devices/lab_pin.sym} 220 700 0 1 {name=l16 sig_type=std_logic lab=vss}
T {dither switch at the ramp end, so that the idle string hangs from vrefp and adds no load to the ramp; at the vrefp end it added 1.6 % to R C} 230 740 0 0 0.2 0.2 {}
T {the ramp sits below 0.6 V while it conducts, so an nfet has 1.2 V of drive; W 20 keeps it near 0.1 % of the string, since Gd/G must stay near 3 1/8} 230 770 0 0 0.2 0.2 {}
T {L 0.5 keeps its off current at 85 C far below the 1.1 uA of charge current at t15} 230 800 0 0 0.2 0.2 {}
