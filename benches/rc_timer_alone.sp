rc_timer replica alone, charge time between the tap levels against its own R C
.param period=40.69n
.param release={200n + 32 * period}

vsupply vdd 0 {vdd}
vrefp_source refp 0 {vrefp}
rrefp refp vrefp 10
vrefn_source refn 0 {vrefn}
rrefn refn vrefn 10

* switch control from the logic through 1 kOhm, dither switch held off; vforce opens the
* reset switch for the operating point of the ac run
vdischarge dischargesource 0 pwl(0 {vdd} {release - 100p} {vdd} {release + 100p} 0)
vforce dischargesource forced 0
rdischarge forced discharge 1k
vdither dithersource 0 0
rdither dithersource dither 1k

xdut vdd 0 vrefp vrefn discharge dither ramp rc_timer

* two strongarm inputs on the ramp, as in the timer, and the ac probe
cload ramp 0 20f
iprobe 0 ramp dc 0 ac 0

.control
set num_threads=1
let period = 40.69n
let release = 200n + 32 * period

* string resistance from its current with the ramp held at vrefn
op
set opplot = $curplot
let rail = v(refp)
let base = v(refn)
let tap_low = base + 9 / 24 * (rail - base)
let tap_high = base + 15 / 24 * (rail - base)
let r_kohm = (v(vrefp) - v(ramp)) / (v(refp) - v(vrefp)) * 10 / 1000

* ramp-node capacitance at 1 MHz with the switch open, less the string's conductance
alter vforce dc = -5
alter @iprobe[acmag] = 1
ac lin 1 1meg 1meg
let c_pf = (imag(1 / v(ramp)) / (2 * pi * 1e6) - 20e-15) * 1e12
set acplot = $curplot
alter vforce dc = 0
alter @iprobe[acmag] = 0

save ramp
tran 0.1n 7u 0 0.5n
let rail = {$opplot}.rail
let tap_low = {$opplot}.tap_low
let tap_high = {$opplot}.tap_high
let r_kohm = {$opplot}.r_kohm
let c_pf = {$acplot}.c_pf
let release = {$opplot}.release
meas tran cross_low when v(ramp)=$&tap_low rise=1 from=$&release
meas tran cross_high when v(ramp)=$&tap_high rise=1 from=$&release
let ideal_ns = r_kohm * c_pf * ln((rail - tap_low) / (rail - tap_high))
let interval_ns = (cross_high - cross_low) * 1e9
let tau_us = (cross_high - cross_low) / ln((rail - tap_low) / (rail - tap_high)) * 1e6
let error_pct = 100 * (interval_ns / ideal_ns - 1)
print r_kohm c_pf interval_ns ideal_ns tau_us error_pct
.endc
.end
