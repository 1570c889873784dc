integrator1 alone, loop gain with its own loads
vdd vdd 0 {vdd}
vrn vrefn 0 {vrefn}
vcm vcm 0 {vcm}

* Bias from a mirror output of about 10 meg at the nominal 10 uA at every corner, since the
* bias cell is not drawn. The loop gain falls only about 8 dB a decade near its crossing, so
* the UGB follows the bias closely: at ss_cold the bias cell gives 7.6 uA, and this deck then
* reads 48.9 MHz against 86 MHz here and 47.4 MHz in integrator1_loop.
ibias vdd ib dc 10u
rbias vdd ib 10meg

* input from a 1 k source
vsig vsrc 0 {vcm}
rsrc vsrc vin 1k

* dac driver held low, 140 ohm as the dac_ron bench gives at ss_cold
vdrive drive 0 {vrefn}
rdrive drive dac 140

xdut vdd 0 vin dacs vcm vrefns out ib integrator1

* next stage: integrator2's ra to its virtual ground, and three strongarm inputs
* (130 fF from an ac run of the quantizer at tt with clk high, 96 fF in reset)
vvg2 vg2 0 {vcm}
xra out vg2 0 sky130_fd_pr__res_high_po w=1 l=245.1
cq out 0 130f

* loop gain probes, as in integrator1_loop
iout 0 out dc 0 ac 1
iport 0 dacs dc 0 ac 0

* dc servo: the output reaches the dac and vrefn ports through an inductor and the
* ports reach their drivers through 1 F, so the servo opens far below 1 Hz
lsv1 out dacs 1e12
csv1 dac dacs 1
lsv2 out vrefns 1e12
csv2 vrefn vrefns 1

.control
set num_threads=1
save out dacs xdut.vg
op
print v(out) v(xdut.vg)

* Loop gain from two shunt injections, in two bands, with the falling crossing searched in
* the upper one. Above 1 MHz the servo capacitors drop to 1 uF: at 1 F their admittance
* reaches 6e9 S at 1 GHz beside port conductances of 1e-5 S and less, and the port
* injection's response above about 50 MHz was rounding noise. At 1 uF the ports still reach
* their drivers through less than 0.2 Ohm. The upper band starts one grid step above 1 MHz.
set wr_vecnames
set wr_singlescale
set band_out = out band_ground = xdut.vg band_port = dacs
set band_start = 1 band_stop = 1meg
source $ROOT/benches/loop_band.ngs
source $ROOT/benches/return_ratio.ngs
wrdata loop.txt gdb
alter csv1 1u
alter csv2 1u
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
.endc
.end
