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
C {devices/ipin.sym} -600 -280 0 0 {name=p5 lab=tlow}
C {devices/ipin.sym} -600 -250 0 0 {name=p6 lab=thigh}
C {devices/ipin.sym} -600 -220 0 0 {name=p7 lab=clk}
C {devices/ipin.sym} -600 -190 0 0 {name=p8 lab=discharge}
C {devices/opin.sym} -600 -160 0 0 {name=p9 lab=low}
C {devices/opin.sym} -600 -130 0 0 {name=p10 lab=high}
C {sky130_fd_pr/res_high_po_1p41.sym} -200 300 0 0 {name=RT[102:0]
L=15.82
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} -200 270 0 1 {name=l1 sig_type=std_logic lab=vrefp,rt[101:0]}
C {devices/lab_pin.sym} -200 330 0 1 {name=l2 sig_type=std_logic lab=rt[101:0],ramp}
C {devices/lab_pin.sym} -220 300 0 0 {name=l3 sig_type=std_logic lab=vss}
T {103 units of rd1's unit, W 1.41 L 15.82, 403.9 k at tt, so R C is 12.4 rd1 c1} -160 280 0 0 0.2 0.2 {}
T {103 sets N0 = 50.0 periods between t9 and t15, with the ramp's own load about 2 % of C} -160 310 0 0 0.2 0.2 {}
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
C {strongarm.sym} 0 700 0 0 {name=xlow}
C {devices/lab_pin.sym} -60 660 0 0 {name=l10 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -60 680 0 0 {name=l11 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -60 700 0 0 {name=l12 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} -60 720 0 0 {name=l13 sig_type=std_logic lab=ramp}
C {devices/lab_pin.sym} -60 740 0 0 {name=l14 sig_type=std_logic lab=tlow}
C {devices/lab_pin.sym} 60 660 0 1 {name=l15 sig_type=std_logic lab=low}
C {devices/lab_pin.sym} 60 680 0 1 {name=l16 sig_type=std_logic lab=lowb}
T {quantizer latch, q rises once ramp lies above the tap at a rising clk edge} 80 720 0 0 0.2 0.2 {}
C {strongarm.sym} 400 700 0 0 {name=xhigh}
C {devices/lab_pin.sym} 340 660 0 0 {name=l17 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 340 680 0 0 {name=l18 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 340 700 0 0 {name=l19 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 340 720 0 0 {name=l20 sig_type=std_logic lab=ramp}
C {devices/lab_pin.sym} 340 740 0 0 {name=l21 sig_type=std_logic lab=thigh}
C {devices/lab_pin.sym} 460 660 0 1 {name=l22 sig_type=std_logic lab=high}
C {devices/lab_pin.sym} 460 680 0 1 {name=l23 sig_type=std_logic lab=highb}
T {same cell, so its delay and offset cancel in the count between the taps} 480 720 0 0 0.2 0.2 {}
C {devices/capa.sym} 800 700 0 0 {name=CW1
m=1
value=30f
footprint=1206
device="wire estimate"}
C {devices/lab_pin.sym} 800 670 0 1 {name=l24 sig_type=std_logic lab=ramp}
C {devices/lab_pin.sym} 800 730 0 1 {name=l25 sig_type=std_logic lab=vss}
T {wire estimate, 150 um of metal2 from the string to the plates, switch and both latches} 820 740 0 0 0.2 0.2 {}
