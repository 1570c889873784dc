quantizer kickback into integrator 1 against the level of v1
.include ../spice/quantizer.spice
.include ../spice/timer.spice
.include ../spice/modulator.spice
.param period=162.76n
.param start=200n
.param level=0.675
.param level2=0.9
.param dacc=0
.param dac2=0

* supply and references with their source resistance
vsupply vdd 0 {vdd}
vrefp_source refp 0 {vrefp}
rrefp refp vrefp 10
vrefn_source refn 0 {vrefn}
rrefn refn vrefn 10
vcm_source cm 0 {vcm}
rcm cm vcm 10

* The dac1 pulses stay off, so dac1 holds vrefp and no dac edge falls inside the
* integral. The input sinks the dac and offset currents, so v1 stays where .ic puts it.
* dac1c and dac2 are chosen for each level so that v2 drifts little.
vpwm1 pwm1 0 0
vpwm1n pwm1n 0 {dacc * vdd}
vpwm2 pwm2 0 {dac2 * vdd}
vsignal signal 0 {vcm - (90.19k + 1k) * ((vrefp - vcm) / 98.03k + (vrefn - vcm) / 392.1k)}
rsource signal vin 1k

* sample clock as the logic drives it, high for half a period
vsample sclk 0 pulse(0 {vdd} {start} 100p 100p {period/2 - 100p} {period})

* timer idle: its latch clock, switches and chopper held low
xmod vdd 0 vin vcm vrefp vrefn sclk pwm1 pwm1n pwm2 q1lo q1mid q1hi q2lo q2mid q2hi 0 0 0 0 tlow thigh
+ v1 v2 dac1c t11 t12 t13 modulator
.ic v(v1)={level} v(xmod.xint1.vg)={vcm} v(v2)={level2} v(xmod.xint2.vg)={vcm}

.control
set num_threads=1
let period = 162.76n
let start = 200n

* The charge into C1 is the conductance at the virtual ground times the area of its
* excursion. In units of a full-scale sample charge 0.3 V T / Rd1 that conductance is
* Rd1/Rin + 1 + Rd1/Roff1, from the unit counts (25, 23 and 100), so it holds at every corner.
let weight = 25 / 23 + 1.25
let full_scale = 0.3 * period

* v1 25 mV either side of each tap (t9, t12, t15)
compose levels values 0.725 0.775 0.875 0.925 1.025 1.075
compose dacc_levels values 0 1 1 1 1 0
compose dac2_levels values 0 0 0 0 0 1
compose v2_levels values 1.039 0.747 0.869 0.931 1.053 0.732
let count = length(levels)
let charge = vector(count)
let failed = 0
let j = 0
while j < count
  let lv = levels[j]
  let lc = dacc_levels[j]
  let l2 = dac2_levels[j]
  let lw = v2_levels[j]
  alterparam level = $&lv
  alterparam level2 = $&lw
  alterparam dacc = $&lc
  alterparam dac2 = $&l2
  reset
  save v1 xmod.xint1.vg v2
* step caps of 0.05 and 0.02 ns agree within 1 % on the charge, 0.2 ns reads 10 % low
  tran 0.05n 0.72u 0 0.05n

* Whole periods 1 and 2, each against the quiet vg just before its sample edge. The
* measures work on vg less its value before the clock starts, since a measure keeps
* six digits and vg itself would round the area away.
  let tq = start - 1n
  let quiet = -1
  meas tran quiet find v(xmod.xint1.vg) at=$&tq
  if quiet < 0
    let failed = 1
  end
  let excursion = v(xmod.xint1.vg) - quiet
  let area = 0
  let n = 1
  while n < 3
    let te = start + n * period
    let ta = te - 3n
    let tb = te - 0.5n
    let base = 1
    meas tran base avg excursion from=$&ta to=$&tb
    let ta = te - 1n
    let tb = ta + period
    let swept = 1
    meas tran swept integ excursion from=$&ta to=$&tb
    if base = 1 or swept = 1
      let failed = 1
    end
    let area = area + swept - base * period
    let n = n + 1
  end
  let here = 100 * weight * area / 2 / full_scale
  let charge[j] = here
  let v1_end = v(v1)[length(v(v1)) - 1]
  let v2_end = v(v2)[length(v(v2)) - 1]
  echo level $&lv V, v1 and v2 at the end $&v1_end V $&v2_end V, charge $&here % of full scale
  let j = j + 1
end

* The step across a tap, less the mean slope inside codes 1 and 2, is the part that
* depends on the decision. The slope itself acts as a slight leak of integrator 1.
let slope = ((charge[2] - charge[1]) + (charge[4] - charge[3])) / 0.2
let step0 = charge[1] - charge[0] - 0.05 * slope
let step1 = charge[3] - charge[2] - 0.05 * slope
let step2 = charge[5] - charge[4] - 0.05 * slope
if failed = 0
  let step_pct = max(max(abs(step0), abs(step1)), abs(step2))
  let slope_pct_per_v = slope
  let spread_pct = vecmax(charge) - vecmin(charge)
  let mean_pct = mean(charge)
  print step_pct slope_pct_per_v spread_pct mean_pct
else
  echo "kickback: a measure failed"
end
.endc
.end
