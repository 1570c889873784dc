rc timer count against the R C of its replica devices
.param period=40.69n
.param start=20n
.param release={start + 32 * period}

* supply and references with their source resistance
vsupply vdd 0 {vdd}
vrefp_source refp 0 {vrefp}
rrefp refp vrefp 10
vrefn_source refn 0 {vrefn}
rrefn refn vrefn 10

xladder vrefp vrefn 0 t9 t11 t12 t13 t15 ladder

* 24.576 MHz timer clock through a kit buffer, rising edge k at start + k period
vclock clocksource 0 pulse(0 {vdd} {start - 100p} 200p 200p {period / 2 - 200p} {period})
rclock clocksource clockin 50
xclock clockin 0 0 vdd vdd clk sky130_fd_sc_hd__buf_2
cclock clk 0 10f

* discharge from a kit buffer, held through the op and 32 periods, released at a rising edge
vdischarge dischargesource 0 pwl(0 {vdd} {release - 100p} {vdd} {release + 100p} 0)
rdischarge dischargesource dischargein 50
xdischarge dischargein 0 0 vdd vdd discharge sky130_fd_sc_hd__buf_2
cdischarge discharge 0 10f

xdut vdd 0 vrefp vrefn t9 t15 clk discharge low high rc_timer

* latch outputs into the logic, wire estimates
xbufferlow low 0 0 vdd vdd lowlogic sky130_fd_sc_hd__buf_2
xbufferhigh high 0 0 vdd vdd highlogic sky130_fd_sc_hd__buf_2
clowlogic lowlogic 0 10f
chighlogic highlogic 0 10f

* Copies of the replica string and plates, measured beside the cell: the string between
* vrefp and the middle of the t9 to t15 window, the plates by an ac current at 1 MHz.
.subckt ten_units top bottom sub
xr1 top n1 sub sky130_fd_pr__res_high_po_1p41 l=15.82
xr2 n1 n2 sub sky130_fd_pr__res_high_po_1p41 l=15.82
xr3 n2 n3 sub sky130_fd_pr__res_high_po_1p41 l=15.82
xr4 n3 n4 sub sky130_fd_pr__res_high_po_1p41 l=15.82
xr5 n4 n5 sub sky130_fd_pr__res_high_po_1p41 l=15.82
xr6 n5 n6 sub sky130_fd_pr__res_high_po_1p41 l=15.82
xr7 n6 n7 sub sky130_fd_pr__res_high_po_1p41 l=15.82
xr8 n7 n8 sub sky130_fd_pr__res_high_po_1p41 l=15.82
xr9 n8 n9 sub sky130_fd_pr__res_high_po_1p41 l=15.82
xr10 n9 bottom sub sky130_fd_pr__res_high_po_1p41 l=15.82
.ends
vcopytop copytop 0 {vrefp}
xcopy1 copytop c1 0 ten_units
xcopy2 c1 c2 0 ten_units
xcopy3 c2 c3 0 ten_units
xcopy4 c3 c4 0 ten_units
xcopy5 c4 c5 0 ten_units
xcopy6 c5 c6 0 ten_units
xcopy7 c6 c7 0 ten_units
xcopy8 c7 c8 0 ten_units
xcopy9 c8 c9 0 ten_units
xcopy10 c9 c10 0 ten_units
xunit1 c10 c11 0 sky130_fd_pr__res_high_po_1p41 l=15.82
xunit2 c11 c12 0 sky130_fd_pr__res_high_po_1p41 l=15.82
xunit3 c12 copybottom 0 sky130_fd_pr__res_high_po_1p41 l=15.82
vcopybottom copybottom 0 0.9
vplates plates 0 dc 0.9 ac 1
xplate1 plates platesense sky130_fd_pr__cap_mim_m3_1 w=40 l=40
xplate2 plates platesense sky130_fd_pr__cap_mim_m3_1 w=40 l=40
xplate3 plates platesense sky130_fd_pr__cap_mim_m3_1 w=40 l=40
vplatesense platesense 0 0

.control
set num_threads=1
let period = 40.69n
let start = 20n
let release = start + 32 * period

op
set opplot = $curplot
let supply = v(vdd)
let tap_low = v(t9)
let tap_high = v(t15)
let rail = v(vrefp)
let base = v(vrefn)
let r_kohm = (v(copytop) - v(copybottom)) / i(vcopybottom) / 1000
ac lin 1 1meg 1meg
let c_pf = mag(i(vplatesense)) / (2 * pi * 1e6) * 1e12
set acplot = $curplot

save clockin lowlogic highlogic xdut.ramp vrefn
* With a 1 ns step cap a nand latch flipped for one step at ff_cold and read as an early
* count; caps of 0.25 and 0.1 ns agree.
tran 0.1n 7.5u 0 0.25n
let supply = {$opplot}.supply
let tap_low = {$opplot}.tap_low
let tap_high = {$opplot}.tap_high
let rail = {$opplot}.rail
let base = {$opplot}.base
let r_kohm = {$opplot}.r_kohm
let c_pf = {$acplot}.c_pf
let ideal_ns = r_kohm * c_pf * ln((rail - tap_low) / (rail - tap_high))
let ideal_count = ideal_ns * 1e-9 / period

* the logic samples half a period after each rising edge, sample k at start + (k + 1/2) period
let vh = supply / 2
let ok = 1
let before = release - 1n
meas tran low_before find v(lowlogic) at=$&before
meas tran high_before find v(highlogic) at=$&before
if low_before > vh or high_before > vh
  echo "rc_timer: a latch output is high before the release"
  let ok = 0
end
let t_low = -1
let t_high = -1
meas tran t_low when v(lowlogic)=$&vh rise=1 from=$&release
meas tran t_high when v(highlogic)=$&vh rise=1 from=$&release
* The latch edges kick vrefn, and the ramp and the taps with it, by several mV for a fraction
* of a ns; the capacitor's own voltage is free of that.
let charge = v(xdut.ramp) - v(vrefn)
let level_low = tap_low - base
let level_high = tap_high - base
let cross_low = -1
let cross_high = -1
meas tran cross_low when charge=$&level_low rise=1 from=$&release
meas tran cross_high when charge=$&level_high rise=1 from=$&release
if t_low < 0 or t_high < 0 or cross_low < 0 or cross_high < 0
  echo "rc_timer: the ramp or a latch output did not cross within the run"
  let ok = 0
end

if ok > 0
  let sample_low = floor((t_low - start) / period - 0.5) + 1
  let sample_high = floor((t_high - start) / period - 0.5) + 1
  let count = sample_high - sample_low
  let interval_ns = (cross_high - cross_low) * 1e9
  let error_pct = 100 * (interval_ns / ideal_ns - 1)
  let tau_us = (cross_high - cross_low) / ln((rail - tap_low) / (rail - tap_high)) * 1e6
* clock edge (logic side, before the buffer) to the logic input, each latch at its flip
  let delay_low_ns = (t_low - start - floor((t_low - start) / period) * period) * 1e9
  let delay_high_ns = (t_high - start - floor((t_high - start) / period) * period) * 1e9
  print count interval_ns ideal_count error_pct
  print tau_us r_kohm c_pf delay_low_ns delay_high_ns
  print rail tap_low tap_high
end
.endc
.end
