stage-4 loop gain, resistors, offset and capacitor
.include $ROOT/spice/quantizer.spice

* supply and references with their source resistance
vsupply vdd 0 {vdd}
vrefp_source refp 0 {vrefp}
rrefp refp vrefp 10
vrefn_source refn 0 {vrefn}
rrefn refn vrefn 10
vcm_source cm 0 {vcm}
rcm cm vcm 10

xbias vdd 0 ib1 ib2 bias
vpd pd 0 0
xbiasb vdd 0 pd ib3 ib4 parkout bias_b

* input through the nominal source
vsignal signal 0 {vcm} ac 0
vstep source signal 0
rsource source vin 1000

* dac drivers at rest
vdrive drive 0 0
xdac1 vdd 0 vrefp vrefn drive dac1 dac_driver
xdac1c vdd 0 vrefp vrefn drive dac1c dac_driver
xdac2 vdd 0 vrefp vrefn drive dac2 dac_driver
xdac2c vdd 0 vrefp vrefn drive dac2c dac_driver
xdac3 vdd 0 vrefp vrefn drive dac3 dac_driver
xdac3c vdd 0 vrefp vrefn drive dac3c dac_driver
xdac4 vdd 0 vrefp vrefn drive dac4 dac_driver

* pair A drives v1 and v2
xint1 vdd 0 vin dac1s vcm vrefn1s v1 ib1 integrator1
xint2 vdd 0 v1 vin dac1cs dac2s vcm vrefn2s v2 ib2 integrator2

* integrator 4 under test, each port through a sense source, fed by integrator 3
xint3 vdd 0 v2 v1 vin dac2c3s dac1c3s dac3s vcm vrefn3s 0 v3 ib3 pd integrator3
xint4 vdd 0 v3p v2p v1p vinp dac3c4p dac2c4p dac1c4p dac4p vcm vrefn4p 0 v4 ib4 pd integrator4
vsense_v3 v3 v3p 0
vsense_v2 v2 v2p 0
vsense_v1 v1 v1p 0
vsense_vin vin vinp 0
vsense_dac3c dac3c4s dac3c4p 0
vsense_dac2c dac2c4s dac2c4p 0
vsense_dac1c dac1c4s dac1c4p 0
vsense_dac4 dac4s dac4p 0
vsense_roff vrefn4s vrefn4p 0
iout 0 v4 dc 0 ac 1
iport 0 dac4s dc 0 ac 0

* all four quantizers, clock held in reset
vclock clock 0 0
xladder vrefp vrefn 0 t9 t11 t12 t13 t15 ladder
xquant1 vdd 0 clock v1 t9 t12 t15 k1lo k1mid k1hi quantizer
xquant2 vdd 0 clock v2 t11 t12 t13 k2lo k2mid k2hi quantizer
xquant3 vdd 0 clock v3 t11 t12 t13 k3lo k3mid k3hi quantizer
xquant4 vdd 0 clock v4 t11 t12 t13 k4lo k4mid k4hi quantizer

* dc servo as in the stage-1 deck: pair A's loops closed, the stage under test open far below 1 Hz
lsv1 v1 dac1s 1k
csv1 dac1 dac1s 1
lsv2 v1 vrefn1s 1k
csv2 vrefn vrefn1s 1
lsv3 v2 dac1cs 1k
csv3 dac1c dac1cs 1
lsv4 v2 dac2s 1k
csv4 dac2 dac2s 1
lsv5 v2 vrefn2s 1k
csv5 vrefn vrefn2s 1
lsv6 v3 dac2c3s 1k
csv6 dac2c dac2c3s 1
lsv7 v3 dac1c3s 1k
csv7 dac1c dac1c3s 1
lsv8 v3 dac3s 1k
csv8 dac3 dac3s 1
lsv9 v3 vrefn3s 1k
csv9 vrefn vrefn3s 1
lsv10 v4 dac3c4s 1e12
csv10 dac3c dac3c4s 1
lsv11 v4 dac2c4s 1e12
csv11 dac2c dac2c4s 1
lsv12 v4 dac1c4s 1e12
csv12 dac1c dac1c4s 1
lsv13 v4 dac4s 1e12
csv13 dac4 dac4s 1
lsv14 v4 vrefn4s 1e12
csv14 vrefn vrefn4s 1
.options noopiter gminsteps=0 abstol=1e-15

.control
set num_threads=1
set wr_vecnames
op
wrdata rest.txt v(v3) v(v2) v(v1) v(vin) v(dac3c4s) v(dac2c4s) v(dac1c4s) v(dac4s) v(vrefn4s) v(xint4.vg) v(vcm) i(vsense_v3) i(vsense_v2) i(vsense_v1) i(vsense_vin) i(vsense_dac3c) i(vsense_dac2c) i(vsense_dac1c) i(vsense_dac4) i(vsense_roff)
alter vstep dc = 0.1
op
wrdata step.txt v(v3) v(v2) v(v1) v(vin) v(dac3c4s) v(dac2c4s) v(dac1c4s) v(dac4s) v(vrefn4s) v(xint4.vg) v(vcm) i(vsense_v3) i(vsense_v2) i(vsense_v1) i(vsense_vin) i(vsense_dac3c) i(vsense_dac2c) i(vsense_dac1c) i(vsense_dac4) i(vsense_roff)
alter vstep dc = 0
set wr_singlescale

* Loop gain from two shunt injections from 1 MHz to 1 GHz, around the crossing, with the
* servo capacitors at 1 uF. At 1 F their admittance reaches 6e9 S at 1 GHz beside port
* conductances of 1e-5 S and less, and the port injection's response was rounding noise,
* above about 50 MHz and, in stage 4, from 20 Hz on. At 1 uF the ports still reach their
* drivers through less than 0.2 Ohm. Below 1 MHz the loop gain is far above 0 dB and
* nothing reads it; the dc gain comes from the input run.
set band_out = v4 band_ground = xint4.vg band_port = dac4s
alter csv1 1u
alter csv2 1u
alter csv3 1u
alter csv4 1u
alter csv5 1u
alter csv6 1u
alter csv7 1u
alter csv8 1u
alter csv9 1u
alter csv10 1u
alter csv11 1u
alter csv12 1u
alter csv13 1u
alter csv14 1u
set band_start = 1meg band_stop = 1g
source $ROOT/benches/loop_band.ngs
source $ROOT/benches/return_ratio.ngs
wrdata loop.txt gdb
alter csv1 1
alter csv2 1
alter csv3 1
alter csv4 1
alter csv5 1
alter csv6 1
alter csv7 1
alter csv8 1
alter csv9 1
alter csv10 1
alter csv11 1
alter csv12 1
alter csv13 1
alter csv14 1

* gain at 1 Hz from the input
alter @iport[acmag] = 0
alter @vsignal[acmag] = 1
ac dec 1 1 1k
wrdata input.txt v(v4) v(xint4.vg) i(vsense_v3) i(vsense_v2) i(vsense_v1) i(vsense_vin) i(vsense_dac3c) i(vsense_dac2c) i(vsense_dac1c) i(vsense_dac4) i(vsense_roff)

* the capacitor at 1 kHz, with the servo softened as in the stage-2 deck
alter csv6 1m
alter csv7 1m
alter csv8 1m
alter csv9 1m
alter csv10 1m
alter csv11 1m
alter csv12 1m
alter csv13 1m
alter csv14 1m
alter lsv10 1e6
alter lsv11 1e6
alter lsv12 1e6
alter lsv13 1e6
alter lsv14 1e6
ac lin 1 1k 1k
wrdata capacitor.txt v(v4) v(xint4.vg) i(vsense_v3) i(vsense_v2) i(vsense_v1) i(vsense_vin) i(vsense_dac3c) i(vsense_dac2c) i(vsense_dac1c) i(vsense_dac4) i(vsense_roff)

rusage all
.endc
.end
