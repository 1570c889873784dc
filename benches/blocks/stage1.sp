stage-1 loop gain, resistors, offset and capacitor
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

* input through the nominal source
vsignal signal 0 {vcm} ac 0
vstep source signal 0
rsource source vin 1000
vsense_rin vin vin1 0
vsense_rx vin vin2 0

* dac drivers at rest
vdrive drive 0 0
xdac1 vdd 0 vrefp vrefn drive dac1 dac_driver
xdac1c vdd 0 vrefp vrefn drive dac1c dac_driver
xdac2 vdd 0 vrefp vrefn drive dac2 dac_driver

* integrator 1 under test
xint1 vdd 0 vin1 dac1p vcm vrefn1p v1 ib1 integrator1
vsense_rd1 dac1s dac1p 0
vsense_roff1 vrefn1s vrefn1p 0
iout 0 v1 dc 0 ac 1
iport 0 dac1s dc 0 ac 0

* its load, integrator 2 and both quantizers with the clock held in reset
xint2 vdd 0 v1 vin2 dac1cs dac2s vcm vrefn2s v2 ib2 integrator2
vclock clock 0 0
xladder vrefp vrefn 0 t9 t11 t12 t13 t15 ladder
xquant1 vdd 0 clock v1 t9 t12 t15 k1lo k1mid k1hi quantizer
xquant2 vdd 0 clock v2 t11 t12 t13 k2lo k2mid k2hi quantizer

* Dc servo: each output reaches its dac and vrefn ports through an inductor, and the ports
* reach their drivers through 1 F. Stage 1's servo opens far below 1 Hz, stage 2's stays closed.
lsv1 v1 dac1s 1e12
csv1 dac1 dac1s 1
lsv2 v1 vrefn1s 1e12
csv2 vrefn vrefn1s 1
lsv3 v2 dac1cs 1k
csv3 dac1c dac1cs 1
lsv4 v2 dac2s 1k
csv4 dac2 dac2s 1
lsv5 v2 vrefn2s 1k
csv5 vrefn vrefn2s 1

* Newton from zero failed at every operating point and dynamic gmin stepping took about 1100
* iterations; source stepping alone reaches the same point within 1e-8 V in about 300.
.options noopiter gminsteps=0

.control
set num_threads=1
set wr_vecnames
op
wrdata rest.txt v(vin) v(v1) v(dac1s) v(vrefn1s) v(xint1.vg) v(vcm) i(vsense_rin) i(vsense_rd1) i(vsense_roff1)
alter vstep dc = 0.1
op
wrdata step.txt v(vin) v(v1) v(dac1s) v(vrefn1s) v(xint1.vg) v(vcm) i(vsense_rin) i(vsense_rd1) i(vsense_roff1)
alter vstep dc = 0
set wr_singlescale

* Loop gain from two shunt injections from 1 MHz to 1 GHz, around the crossing, with the
* servo capacitors at 1 uF. At 1 F their admittance reaches 6e9 S at 1 GHz beside port
* conductances of 1e-5 S and less, and the port injection's response was rounding noise,
* above about 50 MHz and, in stage 4, from 20 Hz on. At 1 uF the ports still reach their
* drivers through less than 0.2 Ohm. Below 1 MHz the loop gain is far above 0 dB and
* nothing reads it; the dc gain comes from the input run.
set band_out = v1 band_ground = xint1.vg band_port = dac1s
alter csv1 1u
alter csv2 1u
alter csv3 1u
alter csv4 1u
alter csv5 1u
set band_start = 1meg band_stop = 1g
source $ROOT/benches/loop_band.ngs
source $ROOT/benches/return_ratio.ngs
wrdata loop.txt gdb
alter csv1 1
alter csv2 1
alter csv3 1
alter csv4 1
alter csv5 1

* gain at 1 Hz from the input
alter @iport[acmag] = 0
alter @vsignal[acmag] = 1
ac dec 1 1 1k
wrdata input.txt v(v1) v(xint1.vg) i(vsense_rin) i(vsense_rd1) i(vsense_roff1)

* The capacitor at 1 kHz from the input, as the resistors' current over the voltage from the
* virtual ground to the output. The servo is softened first, since 1e12 H beside 1 F spans
* more than double precision and moved the figure by 0.3 % between equal decks.
alter csv1 1m
alter csv2 1m
alter csv3 1m
alter csv4 1m
alter csv5 1m
alter lsv1 1e6
alter lsv2 1e6
ac lin 1 1k 1k
wrdata capacitor.txt v(v1) v(xint1.vg) i(vsense_rin) i(vsense_rd1) i(vsense_roff1)

* both ends of the output range, three points each
dc vstep -1.5 -1.3 0.1
wrdata low.txt v(v1)
dc vstep 1.3 1.5 0.1
wrdata high.txt v(v1)
rusage all
.endc
.end
