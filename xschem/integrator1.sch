v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -600 -400 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -600 -370 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -600 -340 0 0 {name=p3 lab=vin}
C {devices/ipin.sym} -600 -310 0 0 {name=p4 lab=dac}
C {devices/ipin.sym} -600 -280 0 0 {name=p5 lab=vcm}
C {devices/ipin.sym} -600 -250 0 0 {name=p6 lab=vrefn}
C {devices/opin.sym} -600 -220 0 0 {name=p7 lab=out}
C {devices/ipin.sym} -600 -190 0 0 {name=p8 lab=ibias}
C {opamp1.sym} 0 0 0 0 {name=x1}
C {devices/lab_pin.sym} -60 -30 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -60 -10 0 0 {name=l2 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -60 10 0 0 {name=l3 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} -60 30 0 0 {name=l4 sig_type=std_logic lab=vg}
C {devices/lab_pin.sym} -60 50 0 0 {name=l5 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 60 0 0 1 {name=l6 sig_type=std_logic lab=out}
C {sky130_fd_pr/res_high_po_1p41.sym} -400 300 0 0 {name=RIN[22:0]
L=15.82
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} -400 270 0 1 {name=l7 sig_type=std_logic lab=vin,ri[21:0]}
C {devices/lab_pin.sym} -400 330 0 1 {name=l8 sig_type=std_logic lab=ri[21:0],vg}
C {devices/lab_pin.sym} -420 300 0 0 {name=l9 sig_type=std_logic lab=vss}
T {23 units in series, 90.19 k, with the 1 k source and rx gives rd1 / 1.07} -360 250 0 0 0.2 0.2 {}
T {unit W 1.41 L 15.82, 3.921 k at tt with its contacts, one rd1 / 25} -360 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} -200 300 0 0 {name=RD1[24:0]
L=15.82
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} -200 270 0 1 {name=l10 sig_type=std_logic lab=dac,rd[23:0]}
C {devices/lab_pin.sym} -200 330 0 1 {name=l11 sig_type=std_logic lab=rd[23:0],vg}
C {devices/lab_pin.sym} -220 300 0 0 {name=l12 sig_type=std_logic lab=vss}
T {25 units, 98.03 k, sets a1 = 1.03 with one 40 um plate} -160 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 0 300 0 0 {name=ROFF1[99:0]
L=15.82
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 0 270 0 1 {name=l13 sig_type=std_logic lab=vrefn,ro[98:0]}
C {devices/lab_pin.sym} 0 330 0 1 {name=l14 sig_type=std_logic lab=ro[98:0],vg}
C {devices/lab_pin.sym} -20 300 0 0 {name=l15 sig_type=std_logic lab=vss}
T {100 units, four rd1, 392.1 k} 40 280 0 0 0.2 0.2 {}
T {all three interdigitated in two rows, a shorted dummy at each row end} 40 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 300 0 0 {name=C1 model=cap_mim_m3_1 W=40 L=40 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 270 0 1 {name=l25 sig_type=std_logic lab=vg}
C {devices/lab_pin.sym} 300 330 0 1 {name=l26 sig_type=std_logic lab=out}
T {3.224 pF, one 40 by 40 um plate} 340 340 0 0 0.2 0.2 {}
T {top plate on vg, so the bottom plate's substrate load sits on the output} 340 370 0 0 0.2 0.2 {}
