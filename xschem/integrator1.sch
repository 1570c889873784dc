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
C {sky130_fd_pr/res_high_po.sym} -400 300 0 0 {name=RIN
W=1.65
L=453.18
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} -400 270 0 1 {name=l7 sig_type=std_logic lab=vin}
C {devices/lab_pin.sym} -400 330 0 1 {name=l8 sig_type=std_logic lab=vg}
C {devices/lab_pin.sym} -420 300 0 0 {name=l9 sig_type=std_logic lab=vss}
T {W 1.65 um, about 850 um2 each for a ratio 3-sigma under 0.3 %} -360 280 0 0 0.2 0.2 {}
T {89.42 k, with the 1 k source and rx gives rd1 / 1.07} -360 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} -200 300 0 0 {name=RD1
W=1.65
L=492.11
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} -200 270 0 1 {name=l10 sig_type=std_logic lab=dac}
C {devices/lab_pin.sym} -200 330 0 1 {name=l11 sig_type=std_logic lab=vg}
C {devices/lab_pin.sym} -220 300 0 0 {name=l12 sig_type=std_logic lab=vss}
T {97.08 k, sets a1 = 1.04 with one 40 um plate} -160 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 300 0 0 {name=ROFF1
W=1.65
L=492.11
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 0 270 0 1 {name=l13 sig_type=std_logic lab=vrefn}
C {devices/lab_pin.sym} 0 330 0 1 {name=l14 sig_type=std_logic lab=r1}
C {devices/lab_pin.sym} -20 300 0 0 {name=l15 sig_type=std_logic lab=vss}
T {four rd1 units in series, 388 k} 40 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 500 0 0 {name=ROFF2
W=1.65
L=492.11
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 0 470 0 1 {name=l16 sig_type=std_logic lab=r1}
C {devices/lab_pin.sym} 0 530 0 1 {name=l17 sig_type=std_logic lab=r2}
C {devices/lab_pin.sym} -20 500 0 0 {name=l18 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 0 700 0 0 {name=ROFF3
W=1.65
L=492.11
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 0 670 0 1 {name=l19 sig_type=std_logic lab=r2}
C {devices/lab_pin.sym} 0 730 0 1 {name=l20 sig_type=std_logic lab=r3}
C {devices/lab_pin.sym} -20 700 0 0 {name=l21 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 0 900 0 0 {name=ROFF4
W=1.65
L=492.11
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 0 870 0 1 {name=l22 sig_type=std_logic lab=r3}
C {devices/lab_pin.sym} 0 930 0 1 {name=l23 sig_type=std_logic lab=vg}
C {devices/lab_pin.sym} -20 900 0 0 {name=l24 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 300 0 0 {name=C1 model=cap_mim_m3_1 W=40 L=40 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 270 0 1 {name=l25 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 300 330 0 1 {name=l26 sig_type=std_logic lab=vg}
T {3.224 pF, one 40 by 40 um plate} 340 340 0 0 0.2 0.2 {}
C {devices/capa.sym} 500 300 0 0 {name=CWG
m=1
value=40f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 500 270 0 1 {name=l27 sig_type=std_logic lab=vg}
C {devices/lab_pin.sym} 500 330 0 1 {name=l28 sig_type=std_logic lab=vss}
T {wire estimate, virtual ground} 530 290 0 0 0.2 0.2 {}
C {devices/capa.sym} 700 300 0 0 {name=CWO
m=1
value=30f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 700 270 0 1 {name=l29 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 700 330 0 1 {name=l30 sig_type=std_logic lab=vss}
T {wire estimate, output} 730 290 0 0 0.2 0.2 {}
