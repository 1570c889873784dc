pair B supply current with order 4 off, its power with the bias released, and its current off again
.include ../spice/quantizer.spice
.param period=162.76n
.param release=2u
.param powerdown=7u

* pair A's side: supply, references and the nodes that pair B reads
vdd vdd 0 {vdd}
vrp vrefp 0 {vrefp}
vrn vrefn 0 {vrefn}
vcm cm 0 {vcm}
rcm cm vcm 10
rv1 vcm v1 1k
rv2 vcm v2 1k
rvin vcm vin 1k
vdrive1 drive1c 0 0
xdac1c vdd 0 vrefp vrefn drive1c dac1c dac_driver

* pair B's own supply and rails, so that its current is read alone
vddb vddb 0 {vdd}
vrpb vrefpb 0 {vrefp}
vrnb vrefnb 0 {vrefn}
xladder vrefp vrefn 0 t9 t11 t12 t13 t15 ladder

* order 4 off until release and again from powerdown. In between the bias, the latches and the dacs run while
* the park switches stay closed, because an open integrator drifts to a rail without
* the logic that closes its loop, so the park output of the bias cell is left open and
* a source holds the switches. The amplifiers then run as followers at vcm, near
* their quiescent current.
vpairboff pairboff 0 pwl(0 {vdd} {release} {vdd} {release + 100p} 0 {powerdown} 0 {powerdown + 100p} {vdd})
vparkin parkin 0 {vdd}
xbufpd pairboff 0 0 vddb vddb pd sky130_fd_sc_hd__buf_2
xbufpark parkin 0 0 vddb vddb park sky130_fd_sc_hd__buf_2
cpd pd 0 20f
cpark park 0 20f
xbiasb vddb 0 pd ib3 ib4 parkout bias_b
cparkout parkout 0 30f

* codes 1 and 2 on alternate periods, pulses centred in the period. pwm2n runs
* throughout, so that its gate alone holds dac2c while pair B is off. The others start at
* release and pass gates on pd, since the logic holds pwm3 and pwm4 low and pwm3n high
* while pairboff is high.
vsclk sclk 0 pulse(0 {vdd} 0 100p 100p {period/2 - 100p} {period})
vpwm pwm 0 pwl(0 0 {period/4} 0 {period/4 + 100p} {vdd} {3*period/4} {vdd} {3*period/4 + 100p} 0
+ {11*period/8} 0 {11*period/8 + 100p} {vdd} {13*period/8} {vdd} {13*period/8 + 100p} 0 {2*period} 0) r=0 td={release}
vpwmn pwmn 0 pwl(0 {vdd} {period/4} {vdd} {period/4 + 100p} 0 {3*period/4} 0 {3*period/4 + 100p} {vdd}
+ {11*period/8} {vdd} {11*period/8 + 100p} 0 {13*period/8} 0 {13*period/8 + 100p} {vdd} {2*period} {vdd}) r=0 td={release}
vpwm2n pwm2n 0 pwl(0 {vdd} {period/4} {vdd} {period/4 + 100p} 0 {3*period/4} 0 {3*period/4 + 100p} {vdd}
+ {11*period/8} {vdd} {11*period/8 + 100p} 0 {13*period/8} 0 {13*period/8 + 100p} {vdd} {2*period} {vdd}) r=0
xgatepwm2n pwm2n pd 0 0 vddb vddb drive2c sky130_fd_sc_hd__or2_4
xgatepwm3 pd pwm 0 0 vddb vddb drive3 sky130_fd_sc_hd__and2b_4
xgatepwm3n pwmn pd 0 0 vddb vddb drive3c sky130_fd_sc_hd__or2_4
xgatepwm4 pd pwm 0 0 vddb vddb drive4 sky130_fd_sc_hd__and2b_4
cdrive2c drive2c 0 10f
cdrive3 drive3 0 10f
cdrive3c drive3c 0 10f
cdrive4 drive4 0 10f
xdac2c vddb 0 vrefpb vrefnb drive2c dac2c dac_driver
xdac3 vddb 0 vrefpb vrefnb drive3 dac3 dac_driver
xdac3c vddb 0 vrefpb vrefnb drive3c dac3c dac_driver
xdac4 vddb 0 vrefpb vrefnb drive4 dac4 dac_driver

xint3 vddb 0 v2 v1 vin dac2c dac1c dac3 vcm vrefnb park v3 ib3 pd integrator3
xint4 vddb 0 v3 v2 v1 vin dac3c dac2c dac1c dac4 vcm vrefnb park v4 ib4 pd integrator4

* latch clock gated off while parked
xgate pd sclk 0 0 vddb vddb clkqb sky130_fd_sc_hd__and2b_4
cclkqb clkqb 0 40f
xquant3 vddb 0 clkqb v3 t11 t12 t13 k3lo k3mid k3hi quantizer
xquant4 vddb 0 clkqb v4 t11 t12 t13 k4lo k4mid k4hi quantizer
xbufq3lo k3lo 0 0 vddb vddb q3lo sky130_fd_sc_hd__buf_2
xbufq3mid k3mid 0 0 vddb vddb q3mid sky130_fd_sc_hd__buf_2
xbufq3hi k3hi 0 0 vddb vddb q3hi sky130_fd_sc_hd__buf_2
xbufq4lo k4lo 0 0 vddb vddb q4lo sky130_fd_sc_hd__buf_2
xbufq4mid k4mid 0 0 vddb vddb q4mid sky130_fd_sc_hd__buf_2
xbufq4hi k4hi 0 0 vddb vddb q4hi sky130_fd_sc_hd__buf_2
cq3lo q3lo 0 10f
cq3mid q3mid 0 10f
cq3hi q3hi 0 10f
cq4lo q4lo 0 10f
cq4mid q4mid 0 10f
cq4hi q4hi 0 10f

.control
set num_threads=1
save v3 v4 pd park vddb vrefpb vrefnb i(vddb) i(vrpb) i(vrnb)
tran 100p 10u

* parked: the last microsecond before release, and from 2 us after the power-down,
* when the amplifiers' gates held their running levels at the power-down
meas tran off_vdd avg i(vddb) from=1u to=2u
meas tran off_refp avg i(vrpb) from=1u to=2u
meas tran off_refn avg i(vrnb) from=1u to=2u
meas tran again_vdd avg i(vddb) from=9u to=10u
meas tran again_refp avg i(vrpb) from=9u to=10u
meas tran again_refn avg i(vrnb) from=9u to=10u
let off_start_ua = (abs(off_vdd) + abs(off_refp) + abs(off_refn)) * 1e6
let off_again_ua = (abs(again_vdd) + abs(again_refp) + abs(again_refn)) * 1e6
let pair_b_off_ua = off_start_ua
if off_again_ua > off_start_ua
  let pair_b_off_ua = off_again_ua
end
print off_start_ua off_again_ua pair_b_off_ua

* running: six periods of the two-period pattern, 3 us after release
let supply_power = abs(i(vddb) * v(vddb)) + abs(i(vrpb) * v(vrefpb)) + abs(i(vrnb) * v(vrefnb))
meas tran on_power avg supply_power from=5u to=6.953u
meas tran on_vdd avg i(vddb) from=5u to=6.953u
let pair_b_power_mw = on_power * 1e3
let pair_b_supply_ua = abs(on_vdd) * 1e6
print pair_b_power_mw pair_b_supply_ua

.endc
.end
