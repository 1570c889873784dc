v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -600 -400 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -600 -370 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -600 -340 0 0 {name=p3 lab=v3}
C {devices/ipin.sym} -600 -310 0 0 {name=p4 lab=v2}
C {devices/ipin.sym} -600 -280 0 0 {name=p5 lab=v1}
C {devices/ipin.sym} -600 -250 0 0 {name=p6 lab=vin}
C {devices/ipin.sym} -600 -220 0 0 {name=p7 lab=dac3c}
C {devices/ipin.sym} -600 -190 0 0 {name=p8 lab=dac2c}
C {devices/ipin.sym} -600 -160 0 0 {name=p9 lab=dac1c}
C {devices/ipin.sym} -600 -130 0 0 {name=p10 lab=dac}
C {devices/ipin.sym} -600 -100 0 0 {name=p11 lab=vcm}
C {devices/ipin.sym} -600 -70 0 0 {name=p12 lab=vrefn}
C {devices/ipin.sym} -600 -40 0 0 {name=p13 lab=park}
C {devices/opin.sym} -600 -10 0 0 {name=p14 lab=out}
C {devices/ipin.sym} -600 20 0 0 {name=p15 lab=ibias}
C {devices/ipin.sym} -600 50 0 0 {name=p16 lab=pd}
C {opamp_b.sym} 0 0 0 0 {name=x1}
C {devices/lab_pin.sym} -60 -30 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -60 -10 0 0 {name=l2 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -60 10 0 0 {name=l3 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} -60 30 0 0 {name=l4 sig_type=std_logic lab=vg}
C {devices/lab_pin.sym} -60 50 0 0 {name=l5 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 60 0 0 1 {name=l6 sig_type=std_logic lab=out}
C {sky130_fd_pr/res_high_po.sym} -600 300 0 0 {name=RA4
W=1
L=501.0
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} -600 270 0 1 {name=l7 sig_type=std_logic lab=v3}
C {devices/lab_pin.sym} -600 330 0 1 {name=l8 sig_type=std_logic lab=vg}
C {devices/lab_pin.sym} -620 300 0 0 {name=l9 sig_type=std_logic lab=vss}
T {163 k, s4 = 1 on the mean of v3} -560 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} -400 300 0 0 {name=RV4
W=0.35
L=338.8
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} -400 270 0 1 {name=l10 sig_type=std_logic lab=v2}
C {devices/lab_pin.sym} -400 330 0 1 {name=l11 sig_type=std_logic lab=vg}
C {devices/lab_pin.sym} -420 300 0 0 {name=l12 sig_type=std_logic lab=vss}
T {338 k, removes the pair-B input} -360 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} -200 300 0 0 {name=RX4
W=0.35
L=3210.1
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} -200 270 0 1 {name=l13 sig_type=std_logic lab=vin}
C {devices/lab_pin.sym} -200 330 0 1 {name=l14 sig_type=std_logic lab=vg}
C {devices/lab_pin.sym} -220 300 0 0 {name=l15 sig_type=std_logic lab=vss}
T {3.19 M, removes the input} -160 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 300 0 0 {name=RE4
W=0.35
L=1302.8
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 0 270 0 1 {name=l16 sig_type=std_logic lab=v1}
C {devices/lab_pin.sym} 0 330 0 1 {name=l17 sig_type=std_logic lab=vg}
C {devices/lab_pin.sym} -20 300 0 0 {name=l18 sig_type=std_logic lab=vss}
T {1.3 M, removes e1} 40 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 200 300 0 0 {name=RC4
W=0.35
L=1906.3
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 200 270 0 1 {name=l19 sig_type=std_logic lab=dac3c}
C {devices/lab_pin.sym} 200 330 0 1 {name=l20 sig_type=std_logic lab=vg}
C {devices/lab_pin.sym} 180 300 0 0 {name=l21 sig_type=std_logic lab=vss}
T {1.9 M, removes k3, complementary dac3} 240 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 400 300 0 0 {name=RB4
W=0.35
L=11559.0
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 400 270 0 1 {name=l22 sig_type=std_logic lab=dac2c}
C {devices/lab_pin.sym} 400 330 0 1 {name=l23 sig_type=std_logic lab=vg}
C {devices/lab_pin.sym} 380 300 0 0 {name=l24 sig_type=std_logic lab=vss}
T {11.5 M, removes k2} 440 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 600 300 0 0 {name=RK4
W=0.35
L=12139.9
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 600 270 0 1 {name=l25 sig_type=std_logic lab=dac1c}
C {devices/lab_pin.sym} 600 330 0 1 {name=l26 sig_type=std_logic lab=vg}
C {devices/lab_pin.sym} 580 300 0 0 {name=l27 sig_type=std_logic lab=vss}
T {12.1 M, removes k1} 640 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 800 300 0 0 {name=RD4
W=0.35
L=984.4
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 800 270 0 1 {name=l28 sig_type=std_logic lab=dac}
C {devices/lab_pin.sym} 800 330 0 1 {name=l29 sig_type=std_logic lab=vg}
C {devices/lab_pin.sym} 780 300 0 0 {name=l30 sig_type=std_logic lab=vss}
T {980 k, ten times rd1} 840 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1000 300 0 0 {name=ROFF4
W=0.35
L=8808.5
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1000 270 0 1 {name=l31 sig_type=std_logic lab=vrefn}
C {devices/lab_pin.sym} 1000 330 0 1 {name=l32 sig_type=std_logic lab=vg}
C {devices/lab_pin.sym} 980 300 0 0 {name=l33 sig_type=std_logic lab=vss}
T {8.76 M, re-centering} 1040 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 300 0 0 {name=C4 model=cap_mim_m3_1 W=22.12 L=22.12 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 270 0 1 {name=l34 sig_type=std_logic lab=vg}
C {devices/lab_pin.sym} 1200 330 0 1 {name=l35 sig_type=std_logic lab=out}
T {0.995 pF, the 1.030 pF of a4 = 0.9667 less the bandwidth loss G4 / (C4 wu) of 3.5 % at tt (12.0 uS, 55 MHz). Bottom plate on the output, so its substrate load stays off vg} 1240 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 300 0 0 {name=MPARK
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
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1420 270 0 1 {name=l36 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 1420 330 0 1 {name=l37 sig_type=std_logic lab=vg}
C {devices/lab_pin.sym} 1380 300 0 0 {name=l38 sig_type=std_logic lab=park}
C {devices/lab_pin.sym} 1420 300 0 1 {name=l39 sig_type=std_logic lab=vss}
T {park switch across the capacitor, so the integrator holds vcm in reset and while order 4 is off} 1530 280 0 0 0.2 0.2 {}
C {devices/capa.sym} 1800 300 0 0 {name=CWG
m=1
value=20f
footprint=1206
device="wire estimate"}
C {devices/lab_pin.sym} 1800 270 0 1 {name=l40 sig_type=std_logic lab=vg}
C {devices/lab_pin.sym} 1800 330 0 1 {name=l41 sig_type=std_logic lab=vss}
T {wire estimate, virtual ground} 1830 290 0 0 0.2 0.2 {}
C {devices/capa.sym} 2000 300 0 0 {name=CWO
m=1
value=30f
footprint=1206
device="wire estimate"}
C {devices/lab_pin.sym} 2000 270 0 1 {name=l42 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 2000 330 0 1 {name=l43 sig_type=std_logic lab=vss}
T {wire estimate, output} 2030 290 0 0 0.2 0.2 {}
C {devices/capa.sym} 2200 300 0 0 {name=CWP
m=1
value=5f
footprint=1206
device="wire estimate"}
C {devices/lab_pin.sym} 2200 270 0 1 {name=l44 sig_type=std_logic lab=park}
C {devices/lab_pin.sym} 2200 330 0 1 {name=l45 sig_type=std_logic lab=vss}
T {wire estimate, park gate} 2230 290 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -60 70 0 0 {name=l46 sig_type=std_logic lab=pd}
