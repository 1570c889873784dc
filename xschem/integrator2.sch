v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -600 -400 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -600 -370 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -600 -340 0 0 {name=p3 lab=v1}
C {devices/ipin.sym} -600 -310 0 0 {name=p4 lab=vin}
C {devices/ipin.sym} -600 -280 0 0 {name=p5 lab=dacc}
C {devices/ipin.sym} -600 -250 0 0 {name=p6 lab=dac}
C {devices/ipin.sym} -600 -220 0 0 {name=p7 lab=vcm}
C {devices/ipin.sym} -600 -190 0 0 {name=p8 lab=vrefn}
C {devices/opin.sym} -600 -160 0 0 {name=p9 lab=out}
C {devices/ipin.sym} -600 -130 0 0 {name=p10 lab=ibias}
C {opamp.sym} 0 0 0 0 {name=x1}
C {devices/lab_pin.sym} -60 -30 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -60 -10 0 0 {name=l2 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -60 10 0 0 {name=l3 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} -60 30 0 0 {name=l4 sig_type=std_logic lab=vg}
C {devices/lab_pin.sym} -60 50 0 0 {name=l5 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 60 0 0 1 {name=l6 sig_type=std_logic lab=out}
C {sky130_fd_pr/res_high_po.sym} -600 300 0 0 {name=RA
W=1
L=245.1
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} -600 270 0 1 {name=l7 sig_type=std_logic lab=v1}
C {devices/lab_pin.sym} -600 330 0 1 {name=l8 sig_type=std_logic lab=vg}
C {devices/lab_pin.sym} -620 300 0 0 {name=l9 sig_type=std_logic lab=vss}
T {80 k, W 1 um} -560 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} -400 300 0 0 {name=RX
W=1
L=892.7
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} -400 270 0 1 {name=l10 sig_type=std_logic lab=vin}
C {devices/lab_pin.sym} -400 330 0 1 {name=l11 sig_type=std_logic lab=vg}
C {devices/lab_pin.sym} -420 300 0 0 {name=l12 sig_type=std_logic lab=vss}
T {290 k, 4 ra / (g a1)} -360 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} -200 300 0 0 {name=RB
W=1
L=1014.3
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} -200 270 0 1 {name=l13 sig_type=std_logic lab=dacc}
C {devices/lab_pin.sym} -200 330 0 1 {name=l14 sig_type=std_logic lab=vg}
C {devices/lab_pin.sym} -220 300 0 0 {name=l15 sig_type=std_logic lab=vss}
T {330 k, 2 ra / (1 - a1/2)} -160 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 300 0 0 {name=RD2
W=1
L=491.4
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 0 270 0 1 {name=l16 sig_type=std_logic lab=dac}
C {devices/lab_pin.sym} 0 330 0 1 {name=l17 sig_type=std_logic lab=vg}
C {devices/lab_pin.sym} -20 300 0 0 {name=l18 sig_type=std_logic lab=vss}
T {160 k} 40 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 200 300 0 0 {name=ROFF
W=1
L=3825.0
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 200 270 0 1 {name=l19 sig_type=std_logic lab=vrefn}
C {devices/lab_pin.sym} 200 330 0 1 {name=l20 sig_type=std_logic lab=vg}
C {devices/lab_pin.sym} 180 300 0 0 {name=l21 sig_type=std_logic lab=vss}
T {1.24 M} 240 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 300 0 0 {name=C2 model=cap_mim_m3_1 W=50 L=50.6 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 400 270 0 1 {name=l22 sig_type=std_logic lab=vg}
C {devices/lab_pin.sym} 400 330 0 1 {name=l23 sig_type=std_logic lab=out}
T {5.09 pF, one plate 50 um wide, set by L alone. Bottom plate on the output, so its substrate load stays off vg} 440 340 0 0 0.2 0.2 {}
C {devices/capa.sym} 600 300 0 0 {name=CWG
m=1
value=40f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 600 270 0 1 {name=l24 sig_type=std_logic lab=vg}
C {devices/lab_pin.sym} 600 330 0 1 {name=l25 sig_type=std_logic lab=vss}
T {wire estimate, virtual ground} 630 290 0 0 0.2 0.2 {}
C {devices/capa.sym} 800 300 0 0 {name=CWO
m=1
value=30f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 800 270 0 1 {name=l26 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 800 330 0 1 {name=l27 sig_type=std_logic lab=vss}
T {wire estimate, output} 830 290 0 0 0.2 0.2 {}
