conversion logic in ngspice through d_cosim on Icarus

* run from the project root with make logic-cosim
* codes k1 = 3 2 1 3 0 2 and k2 = 1 3 2 0 1 3 in the six periods after reset, plain combiner

.param vdd=1.8

* 24.576 MHz clock, first rising edge at 50 ps
vclk clk_source 0 pulse(0 {vdd} 0 100p 100p 20.245n 40.69n)
rclk clk_source clk 50
vrst rst_source 0 pwl(0 0 100n 0 100.1n {vdd})
rrst rst_source rst_n 50

* comparator outputs, 10 ns after each sample_clk rise near 203.6 ns + n T
vq1_0 q1_0 0 pwl(0 0 213.55n 0 213.65n 1.8 376.31n 1.8 376.41n 0 701.83n 0 701.93n 1.8 864.59n 1.8 864.69n 0)
vq1_1 q1_1 0 pwl(0 0 213.55n 0 213.65n 1.8 539.07n 1.8 539.17n 0 701.83n 0 701.93n 1.8 864.59n 1.8 864.69n 0 1027.35n 0 1027.45n 1.8)
vq1_2 q1_2 0 pwl(0 0 213.55n 0 213.65n 1.8 864.59n 1.8 864.69n 0 1027.35n 0 1027.45n 1.8)
vq2_0 q2_0 0 pwl(0 0 376.31n 0 376.41n 1.8 539.07n 1.8 539.17n 0 1027.35n 0 1027.45n 1.8)
vq2_1 q2_1 0 pwl(0 0 376.31n 0 376.41n 1.8 701.83n 1.8 701.93n 0 1027.35n 0 1027.45n 1.8)
vq2_2 q2_2 0 pwl(0 0 213.55n 0 213.65n 1.8 701.83n 1.8 701.93n 0 864.59n 0 864.69n 1.8)

* combiner select and timer latches, idle before the first timer run
vplain plain 0 {vdd}
vtimer_low timer_low 0 0
vtimer_high timer_high 0 0

* bridges and d_cosim with their edges and delays set, since XSPICE defaults to 1 ns
.model to_logic adc_bridge(in_low=0.9 in_high=0.9 rise_delay=100p fall_delay=100p)
.model to_analog dac_bridge(out_low=0 out_high=1.8 out_undef=0.9 t_rise=100p t_fall=100p)
.model logic_core d_cosim simulation="ivlng" sim_args=["build/rtl/adc_logic_cosim.vvp"] delay=100p

ain [clk rst_n q1_0 q1_1 q1_2 q2_0 q2_1 q2_2 plain timer_low timer_high]
+ [dclk drst_n dq1_0 dq1_1 dq1_2 dq2_0 dq2_1 dq2_2 dplain dtimer_low dtimer_high] to_logic
adut [dclk drst_n dq1_0 dq1_1 dq1_2 dq2_0 dq2_1 dq2_2 dplain dtimer_low dtimer_high]
+ [dsample_clk dpwm1 dpwm1_n dpwm2 dtimer_discharge dtimer_clock dtimer_dither dtimer_chop
+  dcode_0 dcode_1 dcode_2 dcode_3 dcode_4 dcode_5 dcode_6 dcode_7 dcode_8 dcode_9 dcode_10 dcode_11 dcode_12 dcode_13 dcode_14 dcode_15 dcode_16 dvalid
+  dweight_0 dweight_1 dweight_2 dweight_3 dweight_4 dweight_5 dweight_6 dweight_7 dweight_8 dweight_9 dweight_10 dweight_11 dweight_12 dweight_13] logic_core
aout [dsample_clk dpwm1 dpwm1_n dpwm2 dtimer_discharge dtimer_clock dtimer_dither dtimer_chop
+  dcode_0 dcode_1 dcode_2 dcode_3 dcode_4 dcode_5 dcode_6 dcode_7 dcode_8 dcode_9 dcode_10 dcode_11 dcode_12 dcode_13 dcode_14 dcode_15 dcode_16 dvalid
+  dweight_0 dweight_1 dweight_2 dweight_3 dweight_4 dweight_5 dweight_6 dweight_7 dweight_8 dweight_9 dweight_10 dweight_11 dweight_12 dweight_13]
+ [sample_clk pwm1 pwm1_n pwm2 timer_discharge timer_clock timer_dither timer_chop
+  code_0 code_1 code_2 code_3 code_4 code_5 code_6 code_7 code_8 code_9 code_10 code_11 code_12 code_13 code_14 code_15 code_16 code_valid
+  weight_0 weight_1 weight_2 weight_3 weight_4 weight_5 weight_6 weight_7 weight_8 weight_9 weight_10 weight_11 weight_12 weight_13] to_analog

* dac_driver inputs, estimated
cpwm1 pwm1 0 20f
cpwm1_n pwm1_n 0 20f
cpwm2 pwm2 0 20f

.control
set num_threads=1
tran 20p 1.2u

* pwm edges in T/8 from their own sample_clk rise
let eighth = 20.345e-9
meas tran sample0 when v(sample_clk)=0.9 rise=1 td=200n
meas tran sample1 when v(sample_clk)=0.9 rise=2 td=200n
meas tran sample2 when v(sample_clk)=0.9 rise=3 td=200n
meas tran sample3 when v(sample_clk)=0.9 rise=4 td=200n
meas tran sample5 when v(sample_clk)=0.9 rise=6 td=200n

meas tran pwm1_rise0 when v(pwm1)=0.9 rise=1 td=200n
meas tran pwm1_fall0 when v(pwm1)=0.9 fall=1 td=200n
meas tran pwm1_rise1 when v(pwm1)=0.9 rise=2 td=200n
meas tran pwm1_fall1 when v(pwm1)=0.9 fall=2 td=200n
meas tran pwm1_rise2 when v(pwm1)=0.9 rise=3 td=200n
meas tran pwm1_fall2 when v(pwm1)=0.9 fall=3 td=200n
meas tran pwm1_rise3 when v(pwm1)=0.9 rise=4 td=200n
meas tran pwm1_fall3 when v(pwm1)=0.9 fall=4 td=200n
meas tran pwm1_rise5 when v(pwm1)=0.9 rise=5 td=200n
meas tran pwm1_fall5 when v(pwm1)=0.9 fall=5 td=200n

meas tran pwm2_rise0 when v(pwm2)=0.9 rise=1 td=200n
meas tran pwm2_fall0 when v(pwm2)=0.9 fall=1 td=200n
meas tran pwm2_rise1 when v(pwm2)=0.9 rise=2 td=200n
meas tran pwm2_fall1 when v(pwm2)=0.9 fall=2 td=200n
meas tran pwm2_rise2 when v(pwm2)=0.9 rise=3 td=200n
meas tran pwm2_fall2 when v(pwm2)=0.9 fall=3 td=200n

meas tran pwm1_n_fall0 when v(pwm1_n)=0.9 fall=1 td=200n
meas tran pwm1_n_rise0 when v(pwm1_n)=0.9 rise=1 td=200n

let k3_rise = (pwm1_rise0 - sample0) / eighth
let k3_fall = (pwm1_fall0 - sample0) / eighth
let k2_rise = (pwm1_rise1 - sample1) / eighth
let k2_fall = (pwm1_fall1 - sample1) / eighth
let k1_rise = (pwm1_rise2 - sample2) / eighth
let k1_fall = (pwm1_fall2 - sample2) / eighth
let k3_again_rise = (pwm1_rise3 - sample3) / eighth
let k3_again_fall = (pwm1_fall3 - sample3) / eighth
let k2_after_0_rise = (pwm1_rise5 - sample5) / eighth
let k2_after_0_fall = (pwm1_fall5 - sample5) / eighth
print k3_rise k3_fall k2_rise k2_fall k1_rise k1_fall k3_again_rise k3_again_fall k2_after_0_rise k2_after_0_fall

let pwm2_k1_rise = (pwm2_rise0 - sample0) / eighth
let pwm2_k1_fall = (pwm2_fall0 - sample0) / eighth
let pwm2_k3_rise = (pwm2_rise1 - sample1) / eighth
let pwm2_k3_fall = (pwm2_fall1 - sample1) / eighth
let pwm2_k2_rise = (pwm2_rise2 - sample2) / eighth
let pwm2_k2_fall = (pwm2_fall2 - sample2) / eighth
print pwm2_k1_rise pwm2_k1_fall pwm2_k3_rise pwm2_k3_fall pwm2_k2_rise pwm2_k2_fall

let pwm1_n_k3_fall = (pwm1_n_fall0 - sample0) / eighth
let pwm1_n_k3_rise = (pwm1_n_rise0 - sample0) / eighth
print pwm1_n_k3_fall pwm1_n_k3_rise

* combiner at 3T/8 of periods 1 to 5 in code units, expected 1 3 3 2 -2
let code = (1 * v(code_0) + 2 * v(code_1) + 4 * v(code_2) + 8 * v(code_3) + 16 * v(code_4) + 32 * v(code_5) + 64 * v(code_6) + 128 * v(code_7) + 256 * v(code_8) + 512 * v(code_9) + 1024 * v(code_10) + 2048 * v(code_11) + 4096 * v(code_12) + 8192 * v(code_13) + 16384 * v(code_14) + 32768 * v(code_15) - 65536 * v(code_16)) / 1.8 / 4096
let weight = (1 * v(weight_0) + 2 * v(weight_1) + 4 * v(weight_2) + 8 * v(weight_3) + 16 * v(weight_4) + 32 * v(weight_5) + 64 * v(weight_6) + 128 * v(weight_7) + 256 * v(weight_8) + 512 * v(weight_9) + 1024 * v(weight_10) + 2048 * v(weight_11) + 4096 * v(weight_12) + 8192 * v(weight_13)) / 1.8 / 4096
meas tran code1 find code at=427.5n
meas tran code2 find code at=590.3n
meas tran code3 find code at=753.1n
meas tran code4 find code at=915.8n
meas tran code5 find code at=1078.6n
meas tran valid1 find v(code_valid) at=427.5n
meas tran valid5 find v(code_valid) at=1078.6n

* w at its reset value, 1 / A1 to 12 fractional bits, and the timer's switch closed until its first run
meas tran weight_reset find weight at=1078.6n
meas tran discharge_min min v(timer_discharge) from=150n to=1.2u
meas tran timer_clock_max max v(timer_clock) from=150n to=1.2u

* every figure against its expected value; make logic-cosim fails unless failures is 0
let failures = 0
let failures = failures + (abs(k3_rise - (1)) gt 0.01)
let failures = failures + (abs(k3_fall - (7)) gt 0.01)
let failures = failures + (abs(k2_rise - (2)) gt 0.01)
let failures = failures + (abs(k2_fall - (6)) gt 0.01)
let failures = failures + (abs(k1_rise - (3)) gt 0.01)
let failures = failures + (abs(k1_fall - (5)) gt 0.01)
let failures = failures + (abs(k3_again_rise - (1)) gt 0.01)
let failures = failures + (abs(k3_again_fall - (7)) gt 0.01)
let failures = failures + (abs(k2_after_0_rise - (2)) gt 0.01)
let failures = failures + (abs(k2_after_0_fall - (6)) gt 0.01)
let failures = failures + (abs(pwm2_k1_rise - (3)) gt 0.01)
let failures = failures + (abs(pwm2_k1_fall - (5)) gt 0.01)
let failures = failures + (abs(pwm2_k3_rise - (1)) gt 0.01)
let failures = failures + (abs(pwm2_k3_fall - (7)) gt 0.01)
let failures = failures + (abs(pwm2_k2_rise - (2)) gt 0.01)
let failures = failures + (abs(pwm2_k2_fall - (6)) gt 0.01)
let failures = failures + (abs(pwm1_n_k3_fall - (1)) gt 0.01)
let failures = failures + (abs(pwm1_n_k3_rise - (7)) gt 0.01)
let failures = failures + (abs(code1 - (1)) gt 0.01)
let failures = failures + (abs(code2 - (3)) gt 0.01)
let failures = failures + (abs(code3 - (3)) gt 0.01)
let failures = failures + (abs(code4 - (2)) gt 0.01)
let failures = failures + (abs(code5 - (-2)) gt 0.01)
if valid1 > 0.9
  let failures = failures + 1
end
if valid5 < 0.9
  let failures = failures + 1
end
if abs(weight_reset - 4229 / 4096) > 0.1 / 4096
  let failures = failures + 1
end
if discharge_min < 0.9
  let failures = failures + 1
end
if timer_clock_max > 0.9
  let failures = failures + 1
end
print failures
.endc
.end
