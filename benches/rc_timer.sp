rc timer count against the R C of its replica devices, driven by the conversion logic
.include ../spice/timer.spice
.param period=40.69n
.param start=20n
.param release_reset=200n

* The logic runs in d_cosim, so the switch, dither and chopper move and the latches are
* clocked exactly as in the converter. Runs 0 and 1 both open with no dither, the second chopped.

* supply and references with their source resistance
vsupply vdd 0 {vdd}
vrefp_source refp 0 {vrefp}
rrefp refp vrefp 10
vrefn_source refn 0 {vrefn}
rrefn refn vrefn 10

xladder vrefp vrefn 0 t9 t11 t12 t13 t15 ladder

* 24.576 MHz clock into the logic through a kit buffer, rising edge k at start + k period
vclock clocksource 0 pulse(0 {vdd} {start - 100p} 200p 200p {period / 2 - 200p} {period})
rclock clocksource clockin 50
xclock clockin 0 0 vdd vdd clk sky130_fd_sc_hd__buf_2
cclock clk 0 5f
vreset resetsource 0 pwl(0 0 {release_reset} 0 {release_reset + 100p} {vdd})
vidle idle 0 0

aclk [clk resetsource idle idle idle idle idle idle idle tlow thigh]
+ [dclk drst dq1lo dq1mid dq1hi dq2lo dq2mid dq2hi dplain dtlow dthigh] tologic
alogic [dclk drst dq1lo dq1mid dq1hi dq2lo dq2mid dq2hi dplain dtlow dthigh]
+ [dsclk dpwm1 dpwm1n dpwm2 dtdischarge dtclock dtdither dtchop
+  dcode0 dcode1 dcode2 dcode3 dcode4 dcode5 dcode6 dcode7 dcode8 dcode9 dcode10 dcode11 dcode12 dcode13 dcode14 dcode15 dcode16 dvalid
+  dw0 dw1 dw2 dw3 dw4 dw5 dw6 dw7 dw8 dw9 dw10 dw11 dw12 dw13] logic
aout [dtdischarge dtclock dtdither dtchop] [tdischarge tclock tdither tchop] fromlogic
.model tologic adc_bridge(in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=100p fall_delay=100p)
.model fromlogic dac_bridge(out_low=0 out_high={vdd} out_undef={0.5*vdd} t_rise=100p t_fall=100p)
.model logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/adc_logic_cosim.vvp"] delay=100p

* timer as the modulator holds it, with its buffers and wire estimates
xtimer vdd 0 vrefp vrefn t9 t15 clkt discharge dither chop tlowq thighq timer
xbufclkt tclock 0 0 vdd vdd clkt sky130_fd_sc_hd__buf_2
xbufdischarge tdischarge 0 0 vdd vdd discharge sky130_fd_sc_hd__buf_2
xbufdither tdither 0 0 vdd vdd dither sky130_fd_sc_hd__buf_2
xbufchop tchop 0 0 vdd vdd chop sky130_fd_sc_hd__buf_2
xbuftlow tlowq 0 0 vdd vdd tlow sky130_fd_sc_hd__buf_2
xbufthigh thighq 0 0 vdd vdd thigh sky130_fd_sc_hd__buf_2
cclkt clkt 0 20f
cdischarge discharge 0 10f
cdither dither 0 10f
cchop chop 0 10f
ctlow tlow 0 10f
cthigh thigh 0 10f

* Two more replicas, measured beside the one under test, so that R and C carry the same
* wiring and extraction: one with its ramp held in the middle of the t9 to t15 window for the
* string, one on a slow ramp whose current less the string's gives the ramp node's capacitance.
* A d_cosim image runs once, so the deck holds one transient and no op or ac analysis.
vstring stringramp 0 0.9
xstring vdd 0 vrefp vrefn 0 0 stringramp rc_timer
vplates plates 0 pwl(0 0.6 17.6u 1.2)
vplatesense plates platesramp 0
xplates vdd 0 vrefp vrefn 0 0 platesramp rc_timer

* two more replicas with their ramp held where the dither acts, dither string in and out, for Gd/G
vprobeon probeon 0 0.45
vprobeoff probeoff 0 0.45
xprobeon vdd 0 vrefp vrefn 0 vdd probeon rc_timer
xprobeoff vdd 0 vrefp vrefn 0 0 probeoff rc_timer

.control
set num_threads=1
let period = 40.69n
let start = 20n

save clk tlow thigh discharge chop xtimer.ramp vrefn vdd t9 t15 vrefp plates
+ vstring#branch vprobeon#branch vprobeoff#branch vplatesense#branch
* With a 1 ns step cap a nand latch flipped for one step at ff_cold and read as an early
* count; caps of 0.25 and 0.1 ns agree.
tran 0.1n 17.6u 0 0.25n

* static values in reset, before the first latch edge
let quiet = 150n
meas tran supply find v(vdd) at=$&quiet
meas tran tap_low find v(t9) at=$&quiet
meas tran tap_high find v(t15) at=$&quiet
meas tran rail find v(vrefp) at=$&quiet
meas tran base find v(vrefn) at=$&quiet
let string_ohm = (v(vrefp) - 0.9) / abs(i(vstring))
let gain_on_off = i(vprobeon) / i(vprobeoff) - 1
let plate_farad = (i(vplatesense) + (v(vrefp) - v(plates)) / string_ohm) * 17.6u / 0.6
meas tran string_at find string_ohm at=$&quiet
meas tran gain_at find gain_on_off at=$&quiet
meas tran plate_at find plate_farad at=8.8u
let r_kohm = string_at / 1000
let dither_gain = gain_at
let c_pf = plate_at * 1e12
let ideal_ns = r_kohm * c_pf * ln((rail - tap_low) / (rail - tap_high))
let ideal_count = ideal_ns * 1e-9 / period

let vh = supply / 2
let ok = 1
let release0 = -1
let release1 = -1
meas tran release0 when v(discharge)=$&vh fall=1
meas tran release1 when v(discharge)=$&vh fall=2
if release0 < 0 or release1 < 0
  echo "rc_timer: the logic did not release the switch twice"
  let ok = 0
end

* The latch edges kick vrefn, and the ramp and the taps with it, by several mV for a fraction
* of a ns; the capacitor's own voltage is free of that.
let charge = v(xtimer.ramp) - v(vrefn)
let level_low = tap_low - base
let level_high = tap_high - base
let cross_low = -1
let cross_high = -1
let cross_low1 = -1
let cross_high1 = -1
let t_low = -1
let t_high = -1
let t_low1 = -1
let t_high1 = -1
if ok > 0
  let after0 = release0 + 1.5 * period
  let after1 = release1 + 1.5 * period
  meas tran cross_low when charge=$&level_low rise=1 from=$&release0
  meas tran cross_high when charge=$&level_high rise=1 from=$&release0
  meas tran cross_low1 when charge=$&level_low rise=1 from=$&release1
  meas tran cross_high1 when charge=$&level_high rise=1 from=$&release1
* the first run reads the latches straight, the second chopped, so their outputs fall
  meas tran t_low when v(tlow)=$&vh rise=1 from=$&after0
  meas tran t_high when v(thigh)=$&vh rise=1 from=$&after0
  meas tran t_low1 when v(tlow)=$&vh fall=1 from=$&after1
  meas tran t_high1 when v(thigh)=$&vh fall=1 from=$&after1
end
if cross_low < 0 or cross_high < 0 or cross_low1 < 0 or cross_high1 < 0
  echo "rc_timer: the ramp did not cross both taps in both runs"
  let ok = 0
end
if t_low < 0 or t_high < 0 or t_low1 < 0 or t_high1 < 0
  echo "rc_timer: a latch output did not change in a run"
  let ok = 0
end

if ok > 0
* both latches decide a fixed delay after a falling clock edge, so the count is whole
  let count = floor((t_high - t_low) / period + 0.5)
  let count_chopped = floor((t_high1 - t_low1) / period + 0.5)
  let interval_ns = (cross_high - cross_low) * 1e9
  let error_pct = 100 * (interval_ns / ideal_ns - 1)
  let tau_us = (cross_high - cross_low) / ln((rail - tap_low) / (rail - tap_high)) * 1e6
* the falling clock edge (source side) that decided, and how long after the crossing it came
  let edge_low = start + (floor((t_low - start) / period - 0.5) + 0.5) * period
  let edge_high = start + (floor((t_high - start) / period - 0.5) + 0.5) * period
  let edge_low1 = start + (floor((t_low1 - start) / period - 0.5) + 0.5) * period
  let edge_high1 = start + (floor((t_high1 - start) / period - 0.5) + 0.5) * period
  let lead_low_ns = (edge_low - cross_low) * 1e9
  let lead_high_ns = (edge_high - cross_high) * 1e9
  let lead_low_chopped_ns = (edge_low1 - cross_low1) * 1e9
  let lead_high_chopped_ns = (edge_high1 - cross_high1) * 1e9
  let delay_low_ns = (t_low - edge_low) * 1e9
  let delay_high_ns = (t_high - edge_high) * 1e9
  print count count_chopped interval_ns ideal_count error_pct
  print tau_us r_kohm c_pf dither_gain delay_low_ns delay_high_ns
  print lead_low_ns lead_high_ns lead_low_chopped_ns lead_high_chopped_ns
end
.endc
.end
