dac driver resistance, edges and delays
.csparam stop={start + 2 * width}
.csparam supply={vdd}

* supply and references with their source resistance
vsupply vdd 0 {vdd}
vrefp_source refp 0 {vrefp}
rrefp refp vrefp 10
vrefn_source refn 0 {vrefn}
rrefn refn vrefn 10
vcm_source cm 0 {vcm}
rcm cm vcm 10

* resistance, a driver of its own with a dc load step at each rail
vrest rest 0 0
xresistance vdd 0 vrefp vrefn rest held dac_driver
iload held 0 0

* one pwm pulse from start for width, the logic's 100 ps edges, kit buffer and wire estimate
vpwm pwm 0 pwl(0 0 {start - 50p} 0 {start + 50p} {vdd} {start + width - 50p} {vdd} {start + width + 50p} 0)
xbuffer pwm 0 0 vdd vdd drive sky130_fd_sc_hd__buf_4
cdrive drive 0 10f
xdac vdd 0 vrefp vrefn drive dac dac_driver

* Integrator 1 on the port, held at its dc point by a servo: through the run the 1 H
* carries a constant current and 1 uF holds its charge within 1 mV. With 1e12 H and 1 F
* the transient stopped on a time step of 1e-23 s.
xbias vdd 0 ib1 ib2 bias
vsignal signal 0 {vcm}
rsource signal vin 1000
xint1 vdd 0 vin port vcm vrefn v1 ib1 integrator1
lservo v1 port 1
cservo dac port 1u

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
op
dc iload 0 100u 100u
wrdata high.txt v(held)
alter vrest dc = $&supply
dc iload 0 -100u -100u
wrdata low.txt v(held)
alter vrest dc = 0
* the driver's node is the port less the servo's constant charge
save pwm dac
tran 10p $&stop 0 20p
wrdata edges.txt v(pwm) v(dac)
rusage all
.endc
.end
