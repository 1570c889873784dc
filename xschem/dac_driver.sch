v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pull-up, standard vt at L 0.15 for a small gate, so buf_4 rises nearly as fast as it falls and the port's two delays agree within 30 ps at every corner (lvt W 40 L 0.35: 0.13 to 0.36 ns apart); 280 to 350 ohm beside Rd1} 60 -130 0 0 0.2 0.2 {}
T {pull-down to vrefn, 100 to 150 ohm against Rd1 of 98 kohm} 60 70 0 0 0.2 0.2 {}
T {wire and port estimate} 230 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -100 0 0 {name=M1
W=16
L=0.15
nf=4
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
C {sky130_fd_pr/nfet_01v8.sym} 0 100 0 0 {name=M2
W=12
L=0.15
nf=4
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
C {devices/capa.sym} 200 30 0 0 {name=C1
m=1
value=20f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 20 -130 0 1 {name=l1 sig_type=std_logic lab=vrefp}
C {devices/lab_pin.sym} 20 -100 0 1 {name=l2 sig_type=std_logic lab=vrefp}
C {devices/lab_pin.sym} -20 -100 0 0 {name=l3 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 20 -70 0 1 {name=l4 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 20 70 0 1 {name=l5 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} -20 100 0 0 {name=l6 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 20 100 0 1 {name=l7 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 130 0 1 {name=l8 sig_type=std_logic lab=vrefn}
C {devices/lab_pin.sym} 200 0 0 1 {name=l9 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 200 60 0 1 {name=l10 sig_type=std_logic lab=vss}
C {devices/iopin.sym} -300 -200 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -300 -170 0 0 {name=p2 lab=vss}
C {devices/iopin.sym} -300 -140 0 0 {name=p3 lab=vrefp}
C {devices/iopin.sym} -300 -110 0 0 {name=p4 lab=vrefn}
C {devices/ipin.sym} -300 -80 0 0 {name=p5 lab=in}
C {devices/opin.sym} -240 -50 0 0 {name=p6 lab=out}
