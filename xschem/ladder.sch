v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/res_high_po.sym} 0 400 0 0 {name=R1
W=2
L=11
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 0 370 0 1 {name=l1 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 0 430 0 1 {name=l2 sig_type=std_logic lab=vrefn}
C {devices/lab_pin.sym} -20 400 0 0 {name=l3 sig_type=std_logic lab=vss}
T {6 squares of 2 um, about 1.98 kOhm with its ends, 25 uA} 20 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 200 400 0 0 {name=R2
W=2
L=11
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 200 370 0 1 {name=l4 sig_type=std_logic lab=n2}
C {devices/lab_pin.sym} 200 430 0 1 {name=l5 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 180 400 0 0 {name=l6 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 400 400 0 0 {name=R3
W=2
L=11
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 400 370 0 1 {name=l7 sig_type=std_logic lab=n3}
C {devices/lab_pin.sym} 400 430 0 1 {name=l8 sig_type=std_logic lab=n2}
C {devices/lab_pin.sym} 380 400 0 0 {name=l9 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 600 400 0 0 {name=R4
W=2
L=11
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 600 370 0 1 {name=l10 sig_type=std_logic lab=n4}
C {devices/lab_pin.sym} 600 430 0 1 {name=l11 sig_type=std_logic lab=n3}
C {devices/lab_pin.sym} 580 400 0 0 {name=l12 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 800 400 0 0 {name=R5
W=2
L=11
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 800 370 0 1 {name=l13 sig_type=std_logic lab=n5}
C {devices/lab_pin.sym} 800 430 0 1 {name=l14 sig_type=std_logic lab=n4}
C {devices/lab_pin.sym} 780 400 0 0 {name=l15 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1000 400 0 0 {name=R6
W=2
L=11
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1000 370 0 1 {name=l16 sig_type=std_logic lab=n6}
C {devices/lab_pin.sym} 1000 430 0 1 {name=l17 sig_type=std_logic lab=n5}
C {devices/lab_pin.sym} 980 400 0 0 {name=l18 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1200 400 0 0 {name=R7
W=2
L=11
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1200 370 0 1 {name=l19 sig_type=std_logic lab=n7}
C {devices/lab_pin.sym} 1200 430 0 1 {name=l20 sig_type=std_logic lab=n6}
C {devices/lab_pin.sym} 1180 400 0 0 {name=l21 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1400 400 0 0 {name=R8
W=2
L=11
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1400 370 0 1 {name=l22 sig_type=std_logic lab=n8}
C {devices/lab_pin.sym} 1400 430 0 1 {name=l23 sig_type=std_logic lab=n7}
C {devices/lab_pin.sym} 1380 400 0 0 {name=l24 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1600 400 0 0 {name=R9
W=2
L=11
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1600 370 0 1 {name=l25 sig_type=std_logic lab=t9}
C {devices/lab_pin.sym} 1600 430 0 1 {name=l26 sig_type=std_logic lab=n8}
C {devices/lab_pin.sym} 1580 400 0 0 {name=l27 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1800 400 0 0 {name=R10
W=2
L=11
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1800 370 0 1 {name=l28 sig_type=std_logic lab=n10}
C {devices/lab_pin.sym} 1800 430 0 1 {name=l29 sig_type=std_logic lab=t9}
C {devices/lab_pin.sym} 1780 400 0 0 {name=l30 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2000 400 0 0 {name=R11
W=2
L=11
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2000 370 0 1 {name=l31 sig_type=std_logic lab=t11}
C {devices/lab_pin.sym} 2000 430 0 1 {name=l32 sig_type=std_logic lab=n10}
C {devices/lab_pin.sym} 1980 400 0 0 {name=l33 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2200 400 0 0 {name=R12
W=2
L=11
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2200 370 0 1 {name=l34 sig_type=std_logic lab=t12}
C {devices/lab_pin.sym} 2200 430 0 1 {name=l35 sig_type=std_logic lab=t11}
C {devices/lab_pin.sym} 2180 400 0 0 {name=l36 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 0 200 0 0 {name=R13
W=2
L=11
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 0 170 0 1 {name=l37 sig_type=std_logic lab=t13}
C {devices/lab_pin.sym} 0 230 0 1 {name=l38 sig_type=std_logic lab=t12}
C {devices/lab_pin.sym} -20 200 0 0 {name=l39 sig_type=std_logic lab=vss}
T {body on vss, the substrate below the poly} 20 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 200 200 0 0 {name=R14
W=2
L=11
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 200 170 0 1 {name=l40 sig_type=std_logic lab=n14}
C {devices/lab_pin.sym} 200 230 0 1 {name=l41 sig_type=std_logic lab=t13}
C {devices/lab_pin.sym} 180 200 0 0 {name=l42 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 400 200 0 0 {name=R15
W=2
L=11
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 400 170 0 1 {name=l43 sig_type=std_logic lab=t15}
C {devices/lab_pin.sym} 400 230 0 1 {name=l44 sig_type=std_logic lab=n14}
C {devices/lab_pin.sym} 380 200 0 0 {name=l45 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 600 200 0 0 {name=R16
W=2
L=11
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 600 170 0 1 {name=l46 sig_type=std_logic lab=n16}
C {devices/lab_pin.sym} 600 230 0 1 {name=l47 sig_type=std_logic lab=t15}
C {devices/lab_pin.sym} 580 200 0 0 {name=l48 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 800 200 0 0 {name=R17
W=2
L=11
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 800 170 0 1 {name=l49 sig_type=std_logic lab=n17}
C {devices/lab_pin.sym} 800 230 0 1 {name=l50 sig_type=std_logic lab=n16}
C {devices/lab_pin.sym} 780 200 0 0 {name=l51 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1000 200 0 0 {name=R18
W=2
L=11
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1000 170 0 1 {name=l52 sig_type=std_logic lab=n18}
C {devices/lab_pin.sym} 1000 230 0 1 {name=l53 sig_type=std_logic lab=n17}
C {devices/lab_pin.sym} 980 200 0 0 {name=l54 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1200 200 0 0 {name=R19
W=2
L=11
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1200 170 0 1 {name=l55 sig_type=std_logic lab=n19}
C {devices/lab_pin.sym} 1200 230 0 1 {name=l56 sig_type=std_logic lab=n18}
C {devices/lab_pin.sym} 1180 200 0 0 {name=l57 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1400 200 0 0 {name=R20
W=2
L=11
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1400 170 0 1 {name=l58 sig_type=std_logic lab=n20}
C {devices/lab_pin.sym} 1400 230 0 1 {name=l59 sig_type=std_logic lab=n19}
C {devices/lab_pin.sym} 1380 200 0 0 {name=l60 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1600 200 0 0 {name=R21
W=2
L=11
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1600 170 0 1 {name=l61 sig_type=std_logic lab=n21}
C {devices/lab_pin.sym} 1600 230 0 1 {name=l62 sig_type=std_logic lab=n20}
C {devices/lab_pin.sym} 1580 200 0 0 {name=l63 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1800 200 0 0 {name=R22
W=2
L=11
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1800 170 0 1 {name=l64 sig_type=std_logic lab=n22}
C {devices/lab_pin.sym} 1800 230 0 1 {name=l65 sig_type=std_logic lab=n21}
C {devices/lab_pin.sym} 1780 200 0 0 {name=l66 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2000 200 0 0 {name=R23
W=2
L=11
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2000 170 0 1 {name=l67 sig_type=std_logic lab=n23}
C {devices/lab_pin.sym} 2000 230 0 1 {name=l68 sig_type=std_logic lab=n22}
C {devices/lab_pin.sym} 1980 200 0 0 {name=l69 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2200 200 0 0 {name=R24
W=2
L=11
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2200 170 0 1 {name=l70 sig_type=std_logic lab=vrefp}
C {devices/lab_pin.sym} 2200 230 0 1 {name=l71 sig_type=std_logic lab=n23}
C {devices/lab_pin.sym} 2180 200 0 0 {name=l72 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 800 0 0 {name=C1 model=cap_mim_m3_1 W=30 L=30 MF=3 spiceprefix=X}
C {devices/lab_pin.sym} 0 770 0 1 {name=l73 sig_type=std_logic lab=t9}
C {devices/lab_pin.sym} 0 830 0 1 {name=l74 sig_type=std_logic lab=vrefn}
T {3 x 30 x 30 um, about 5.5 pF, holds the tap while the input pairs take their gate charge} 20 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 800 0 0 {name=C2 model=cap_mim_m3_1 W=30 L=30 MF=3 spiceprefix=X}
C {devices/lab_pin.sym} 200 770 0 1 {name=l75 sig_type=std_logic lab=t11}
C {devices/lab_pin.sym} 200 830 0 1 {name=l76 sig_type=std_logic lab=vrefn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 800 0 0 {name=C3 model=cap_mim_m3_1 W=30 L=30 MF=3 spiceprefix=X}
C {devices/lab_pin.sym} 400 770 0 1 {name=l77 sig_type=std_logic lab=t12}
C {devices/lab_pin.sym} 400 830 0 1 {name=l78 sig_type=std_logic lab=vrefn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 800 0 0 {name=C4 model=cap_mim_m3_1 W=30 L=30 MF=3 spiceprefix=X}
C {devices/lab_pin.sym} 600 770 0 1 {name=l79 sig_type=std_logic lab=t13}
C {devices/lab_pin.sym} 600 830 0 1 {name=l80 sig_type=std_logic lab=vrefn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 800 0 0 {name=C5 model=cap_mim_m3_1 W=30 L=30 MF=3 spiceprefix=X}
C {devices/lab_pin.sym} 800 770 0 1 {name=l81 sig_type=std_logic lab=t15}
C {devices/lab_pin.sym} 800 830 0 1 {name=l82 sig_type=std_logic lab=vrefn}
C {devices/iopin.sym} -600 -200 0 0 {name=p1 lab=vrefp}
C {devices/iopin.sym} -600 -170 0 0 {name=p2 lab=vrefn}
C {devices/iopin.sym} -600 -140 0 0 {name=p8 lab=vss}
C {devices/opin.sym} -600 -110 0 0 {name=p3 lab=t9}
C {devices/opin.sym} -600 -80 0 0 {name=p4 lab=t11}
C {devices/opin.sym} -600 -50 0 0 {name=p5 lab=t12}
C {devices/opin.sym} -600 -20 0 0 {name=p6 lab=t13}
C {devices/opin.sym} -600 10 0 0 {name=p7 lab=t15}
C {devices/capa.sym} 0 1000 0 0 {name=CW1
m=1
value=10f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 0 970 0 1 {name=lw1 sig_type=std_logic lab=t9}
C {devices/lab_pin.sym} 0 1030 0 1 {name=lw2 sig_type=std_logic lab=vss}
C {devices/capa.sym} 200 1000 0 0 {name=CW2
m=1
value=10f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 200 970 0 1 {name=lw3 sig_type=std_logic lab=t11}
C {devices/lab_pin.sym} 200 1030 0 1 {name=lw4 sig_type=std_logic lab=vss}
C {devices/capa.sym} 400 1000 0 0 {name=CW3
m=1
value=10f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 400 970 0 1 {name=lw5 sig_type=std_logic lab=t12}
C {devices/lab_pin.sym} 400 1030 0 1 {name=lw6 sig_type=std_logic lab=vss}
C {devices/capa.sym} 600 1000 0 0 {name=CW4
m=1
value=10f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 600 970 0 1 {name=lw7 sig_type=std_logic lab=t13}
C {devices/lab_pin.sym} 600 1030 0 1 {name=lw8 sig_type=std_logic lab=vss}
C {devices/capa.sym} 800 1000 0 0 {name=CW5
m=1
value=10f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 800 970 0 1 {name=lw9 sig_type=std_logic lab=t15}
C {devices/lab_pin.sym} 800 1030 0 1 {name=lw10 sig_type=std_logic lab=vss}
T {wire estimates, tap to the comparators} 20 1040 0 0 0.2 0.2 {}
