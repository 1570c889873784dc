.subckt adc vdd vss vin vcm vrefp vrefn clk rst_n plain
+ code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 code10 code11 code12 code13 code14 code15 code16 valid
+ w0 w1 w2 w3 w4 w5 w6 w7 w8 w9 w10 w11 w12 w13

xmod vdd vss vin vcm vrefp vrefn sclk pwm1 pwm1n pwm2 q1lo q1mid q1hi q2lo q2mid q2hi
+ tclock tdischarge tdither tchop tlow thigh v1 v2 dac1c t11 t12 t13 modulator

* clock and reset into the logic
xbufclk clk vss vss vdd vdd clkb sky130_fd_sc_hd__buf_2
cclkb clkb vss 5f
aclk [clkb rst_n q1lo q1mid q1hi q2lo q2mid q2hi plain tlow thigh]
+ [dclk drst dq1lo dq1mid dq1hi dq2lo dq2mid dq2hi dplain dtlow dthigh] tologic

* conversion logic as rtl in icarus, with the image of model logic given by the bench
alogic [dclk drst dq1lo dq1mid dq1hi dq2lo dq2mid dq2hi dplain dtlow dthigh]
+ [dsclk dpwm1 dpwm1n dpwm2 dtdischarge dtclock dtdither dtchop
+  dcode0 dcode1 dcode2 dcode3 dcode4 dcode5 dcode6 dcode7 dcode8 dcode9 dcode10 dcode11 dcode12 dcode13 dcode14 dcode15 dcode16 dvalid
+  dw0 dw1 dw2 dw3 dw4 dw5 dw6 dw7 dw8 dw9 dw10 dw11 dw12 dw13] logic
aout [dsclk dpwm1 dpwm1n dpwm2 dtdischarge dtclock dtdither dtchop
+  dcode0 dcode1 dcode2 dcode3 dcode4 dcode5 dcode6 dcode7 dcode8 dcode9 dcode10 dcode11 dcode12 dcode13 dcode14 dcode15 dcode16 dvalid
+  dw0 dw1 dw2 dw3 dw4 dw5 dw6 dw7 dw8 dw9 dw10 dw11 dw12 dw13]
+ [sclk pwm1 pwm1n pwm2 tdischarge tclock tdither tchop
+  code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 code10 code11 code12 code13 code14 code15 code16 valid
+  w0 w1 w2 w3 w4 w5 w6 w7 w8 w9 w10 w11 w12 w13] fromlogic

.model tologic adc_bridge(in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=100p fall_delay=100p)
.model fromlogic dac_bridge(out_low=0 out_high={vdd} out_undef={0.5*vdd} t_rise=100p t_fall=100p)

.ends adc
