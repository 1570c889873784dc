integrator3 loop gain and dc gain
.include ../spice/quantizer.spice
vdd vdd 0 {vdd}
vrp vrefp 0 {vrefp}
vrn vrefn 0 {vrefn}
vcm vcm 0 {vcm}

* input from a 1 k source
vsig vsrc 0 {vcm} ac 0
rsrc vsrc vin 1k

xbias vdd 0 ib1 ib2 bias
vpd pd 0 0
xbiasb vdd 0 pd ib3 ib4 parkout bias_b

* static dac drivers
vdrive drive 0 0
xdac1 vdd 0 vrefp vrefn drive dac1 dac_driver
xdac1c vdd 0 vrefp vrefn drive dac1c dac_driver
xdac2 vdd 0 vrefp vrefn drive dac2 dac_driver
xdac2c vdd 0 vrefp vrefn drive dac2c dac_driver
xdac3 vdd 0 vrefp vrefn drive dac3 dac_driver
xdac3c vdd 0 vrefp vrefn drive dac3c dac_driver
xdac4 vdd 0 vrefp vrefn drive dac4 dac_driver

* pair A drives v1 and v2, integrator4 loads v3
xint1 vdd 0 vin dac1s vcm vrefn1s out1 ib1 integrator1
xint2 vdd 0 out1 vin dac1cs dac2s vcm vrefn2s out2 ib2 integrator2
xdut vdd 0 out2 out1 vin dac2c3s dac1c3s dac3s vcm vrefn3s 0 out3 ib3 pd integrator3
xint4 vdd 0 out3 out2 out1 vin dac3cs dac2c4s dac1c4s dac4s vcm vrefn4s 0 out4 ib4 pd integrator4

* loop gain probes: the amplifier output and its feedback capacitor share the out
* port inside the cell, so the double injection at the amplifier output is solved
* from two shunt injections (out3, then the dac port) and the virtual ground voltage
iout 0 out3 dc 0 ac 1
iport 0 dac3s dc 0 ac 0

* quantizers on their ladder taps, clock held in reset
vclock clk0 0 0
xladder vrefp vrefn 0 t9 t11 t12 t13 t15 ladder
xquant1 vdd 0 clk0 out1 t9 t12 t15 k1lo k1mid k1hi quantizer
xquant2 vdd 0 clk0 out2 t11 t12 t13 k2lo k2mid k2hi quantizer
xquant3 vdd 0 clk0 out3 t11 t12 t13 k3lo k3mid k3hi quantizer
xquant4 vdd 0 clk0 out4 t11 t12 t13 k4lo k4mid k4hi quantizer

* dc servo: each integrator output reaches its dac and vrefn ports through an
* inductor, and the ports reach their drivers through a 1 F capacitor, so the
* operating point sits at vcm. The servo of integrator3 opens far below 1 Hz, so
* its amplifier sees only its real load at 1 Hz. The others stay closed there and
* hold the far ends of its resistors at virtual grounds.
lsv1 out1 dac1s 1k
csv1 dac1 dac1s 1
lsv2 out1 vrefn1s 1k
csv2 vrefn vrefn1s 1
lsv3 out2 dac1cs 1k
csv3 dac1c dac1cs 1
lsv4 out2 dac2s 1k
csv4 dac2 dac2s 1
lsv5 out2 vrefn2s 1k
csv5 vrefn vrefn2s 1
lsv6 out3 dac2c3s 1e12
csv6 dac2c dac2c3s 1
lsv12 out3 dac1c3s 1e12
csv12 dac1c dac1c3s 1
lsv7 out3 dac3s 1e12
csv7 dac3 dac3s 1
lsv8 out3 vrefn3s 1e12
csv8 vrefn vrefn3s 1
lsv9 out4 dac3cs 1k
csv9 dac3c dac3cs 1
lsv13 out4 dac2c4s 1k
csv13 dac2c dac2c4s 1
lsv14 out4 dac1c4s 1k
csv14 dac1c dac1c4s 1
lsv10 out4 dac4s 1k
csv10 dac4 dac4s 1
lsv11 out4 vrefn4s 1k
csv11 vrefn vrefn4s 1

.control
set num_threads=1
save out1 out2 out3 out4 vin dac3s xdut.vg
op
print v(out2) v(out3) v(out4) v(xdut.vg)

* Loop gain from two shunt injections, in two bands, with the falling crossing searched in
* the upper one. Above 1 MHz the servo capacitors drop to 1 uF: at 1 F their admittance
* reaches 6e9 S at 1 GHz beside port conductances of 1e-5 S and less, and the port
* injection's response above about 50 MHz was rounding noise. At 1 uF the ports still reach
* their drivers through less than 0.2 Ohm. The upper band starts one grid step above 1 MHz.
set wr_vecnames
set wr_singlescale
set band_out = out3 band_ground = xdut.vg band_port = dac3s
set band_start = 1 band_stop = 1meg
source $ROOT/benches/loop_band.ngs
source $ROOT/benches/return_ratio.ngs
wrdata loop.txt gdb
alter csv1 1u
alter csv2 1u
alter csv3 1u
alter csv4 1u
alter csv5 1u
alter csv6 1u
alter csv12 1u
alter csv7 1u
alter csv8 1u
alter csv9 1u
alter csv13 1u
alter csv14 1u
alter csv10 1u
alter csv11 1u
set band_start = 1.0592537252meg band_stop = 1g
source $ROOT/benches/loop_band.ngs
source $ROOT/benches/return_ratio.ngs
set appendwrite
unset wr_vecnames
wrdata loop.txt gdb
unset appendwrite
set wr_vecnames
source $ROOT/benches/crossing.ngs
alter csv1 1
alter csv2 1
alter csv3 1
alter csv4 1
alter csv5 1
alter csv6 1
alter csv12 1
alter csv7 1
alter csv8 1
alter csv9 1
alter csv13 1
alter csv14 1
alter csv10 1
alter csv11 1

alter @iport[acmag] = 0
alter @vsig[acmag] = 1
ac lin 1 1 1
let gain_db = db(v(out3) / v(xdut.vg))
print gain_db
.endc
.end
