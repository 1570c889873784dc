.subckt modulator4 vdd vss vin vcm vrefp vrefn sclk pwm1 pwm1n pwm2 pwm2n pwm3 pwm3n pwm4
+ q1lo q1mid q1hi q2lo q2mid q2hi q3lo q3mid q3hi q4lo q4mid q4hi pairboff
+ tclock tdischarge tdither tchop tlow thigh

* pair A, the second-order modulator as it stands
xmod vdd vss vin vcm vrefp vrefn sclk pwm1 pwm1n pwm2 q1lo q1mid q1hi q2lo q2mid q2hi
+ tclock tdischarge tdither tchop tlow thigh v1 v2 dac1c t11 t12 t13 modulator

* power-down of pair B, wire estimates
* The bias cell lets the park switches go only once its current has flowed for about
* 0.5 us, because an integrator released before its amplifier is up runs to a rail.
xbufpd pairboff vss vss vdd vdd pd sky130_fd_sc_hd__buf_2
cpd pd vss 10f
xbiasb vdd vss pd ib3 ib4 park bias_b
cpark park vss 30f

* integrators
xint3 vdd vss v2 v1 vin dac2c dac1c dac3 vcm vrefn park v3 ib3 pd integrator3
xint4 vdd vss v3 v2 v1 vin dac3c dac2c dac1c dac4 vcm vrefn park v4 ib4 pd integrator4

* quantizers on the taps of quantizer 2
xquant3 vdd vss clkqb v3 t11 t12 t13 k3lo k3mid k3hi quantizer
xquant4 vdd vss clkqb v4 t11 t12 t13 k4lo k4mid k4hi quantizer

* The latch clock of pair B stops while it is parked, so that its six latches draw
* nothing with order 4 off. wire estimate
xgateclk park sclk vss vss vdd vdd clkqb sky130_fd_sc_hd__and2b_4
cclkqb clkqb vss 60f

* comparator outputs to the logic, wire estimates
xbufq3lo k3lo vss vss vdd vdd q3lo sky130_fd_sc_hd__buf_2
xbufq3mid k3mid vss vss vdd vdd q3mid sky130_fd_sc_hd__buf_2
xbufq3hi k3hi vss vss vdd vdd q3hi sky130_fd_sc_hd__buf_2
xbufq4lo k4lo vss vss vdd vdd q4lo sky130_fd_sc_hd__buf_2
xbufq4mid k4mid vss vss vdd vdd q4mid sky130_fd_sc_hd__buf_2
xbufq4hi k4hi vss vss vdd vdd q4hi sky130_fd_sc_hd__buf_2
cq3lo q3lo vss 10f
cq3mid q3mid vss 10f
cq3hi q3hi vss 10f
cq4lo q4lo vss 10f
cq4mid q4mid vss 10f
cq4hi q4hi vss 10f

* feedback dacs
* dac3 and dac4 invert as dac1 and dac2 do. dac2c and dac3c sit at vrefp during a pulse.
* pwm2n follows pair A's code in order 2 as well, so its gate holds dac2c at vrefn
* while pair B is parked, which keeps the dac rails from charging its resistors each period.
xgatepwm2n pwm2n park vss vss vdd vdd drive2c sky130_fd_sc_hd__or2_4
xbufpwm3 pwm3 vss vss vdd vdd drive3 sky130_fd_sc_hd__buf_4
xbufpwm3n pwm3n vss vss vdd vdd drive3c sky130_fd_sc_hd__buf_4
xbufpwm4 pwm4 vss vss vdd vdd drive4 sky130_fd_sc_hd__buf_4
* driver inputs, wire estimates
cdrive2c drive2c vss 10f
cdrive3 drive3 vss 10f
cdrive3c drive3c vss 10f
cdrive4 drive4 vss 10f
xdac2c vdd vss vrefp vrefn drive2c dac2c dac_driver
xdac3 vdd vss vrefp vrefn drive3 dac3 dac_driver
xdac3c vdd vss vrefp vrefn drive3c dac3c dac_driver
xdac4 vdd vss vrefp vrefn drive4 dac4 dac_driver

.ends modulator4
