.subckt modulator vdd vss vin vcm vrefp vrefn sclk pwm1 pwm1n pwm2 q1lo q1mid q1hi q2lo q2mid q2hi
+ tclock tdischarge tdither tchop tlow thigh v1 v2 dac1c t11 t12 t13

* bias
xbias vdd vss ib1 ib2 bias

* integrators
xint1 vdd vss vin dac1 vcm vrefn v1 ib1 integrator1
xint2 vdd vss v1 vin dac1c dac2 vcm vrefn v2 ib2 integrator2

* thresholds and quantizers
xladder vrefp vrefn vss t9 t11 t12 t13 t15 ladder
xquant1 vdd vss clkq v1 t9 t12 t15 k1lo k1mid k1hi quantizer
xquant2 vdd vss clkq v2 t11 t12 t13 k2lo k2mid k2hi quantizer

* sample clock to six latches, wire estimate
xbufclk sclk vss vss vdd vdd clkq sky130_fd_sc_hd__buf_4
cclkq clkq vss 60f

* comparator outputs to the logic, wire estimates
xbufq1lo k1lo vss vss vdd vdd q1lo sky130_fd_sc_hd__buf_2
xbufq1mid k1mid vss vss vdd vdd q1mid sky130_fd_sc_hd__buf_2
xbufq1hi k1hi vss vss vdd vdd q1hi sky130_fd_sc_hd__buf_2
xbufq2lo k2lo vss vss vdd vdd q2lo sky130_fd_sc_hd__buf_2
xbufq2mid k2mid vss vss vdd vdd q2mid sky130_fd_sc_hd__buf_2
xbufq2hi k2hi vss vss vdd vdd q2hi sky130_fd_sc_hd__buf_2
cq1lo q1lo vss 10f
cq1mid q1mid vss 10f
cq1hi q1hi vss 10f
cq2lo q2lo vss 10f
cq2mid q2mid vss 10f
cq2hi q2hi vss 10f

* feedback dacs
* The drivers invert, so dac1 and dac2 sit at vrefn during a pulse and the complementary
* copy dac1c sits at vrefp.
xbufpwm1 pwm1 vss vss vdd vdd drive1 sky130_fd_sc_hd__buf_4
xbufpwm1n pwm1n vss vss vdd vdd drive1c sky130_fd_sc_hd__buf_4
xbufpwm2 pwm2 vss vss vdd vdd drive2 sky130_fd_sc_hd__buf_4
* driver inputs, wire estimates
cdrive1 drive1 vss 10f
cdrive1c drive1c vss 10f
cdrive2 drive2 vss 10f
xdac1 vdd vss vrefp vrefn drive1 dac1 dac_driver
xdac1c vdd vss vrefp vrefn drive1c dac1c dac_driver
xdac2 vdd vss vrefp vrefn drive2 dac2 dac_driver

* replica of the stage-1 time constant, for the combiner's weight
xtimer vdd vss vrefp vrefn t9 t15 clkt discharge dither chop tlowq thighq timer

* timer clock and switch control from the logic, latch outputs to the logic, wire estimates
xbufclkt tclock vss vss vdd vdd clkt sky130_fd_sc_hd__buf_2
xbufdischarge tdischarge vss vss vdd vdd discharge sky130_fd_sc_hd__buf_2
xbufdither tdither vss vss vdd vdd dither sky130_fd_sc_hd__buf_2
xbufchop tchop vss vss vdd vdd chop sky130_fd_sc_hd__buf_2
xbuftlow tlowq vss vss vdd vdd tlow sky130_fd_sc_hd__buf_2
xbufthigh thighq vss vss vdd vdd thigh sky130_fd_sc_hd__buf_2
cclkt clkt vss 20f
cdischarge discharge vss 10f
cdither dither vss 10f
cchop chop vss 10f
ctlow tlow vss 10f
cthigh thigh vss 10f

.ends modulator
