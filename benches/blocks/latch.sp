quantizer latch trip points on a ramp
.options klu
.param period={1 / 6.144meg}
.csparam stop={ramp_end + period}

* supply and references with their source resistance
vsupply vdd 0 {vdd}
vrefp_source refp 0 {vrefp}
rrefp refp vrefp 10
vrefn_source refn 0 {vrefn}
rrefn refn vrefn 10
vcm_source cm 0 {vcm}
rcm cm vcm 10
xladder vrefp vrefn 0 t9 t11 t12 t13 t15 ladder

* sample clock through a kit buffer
vclock clocksource 0 pulse(0 {vdd} {clock_start} 200p 200p {period / 2 - 200p} {period})
rclock clocksource clockin 50
xclock clockin 0 0 vdd vdd clkq sky130_fd_sc_hd__buf_4
cclock clkq 0 60f

* one ramp from -window to window, each latch's input about its own center
vramp ramp 0 pwl(0 {-window} {ramp_start} {-window} {ramp_end} {window})

* q1 low, from an integrator output estimate of 300 Ohm and 0.5 pF
vcenter1 source1 ramp {center1}
rfeed1 source1 in1 300
cfeed1 in1 0 0.5p
xlatch1 vdd 0 clkq t9 in1 q1 qb1 strongarm
xbuffer1 q1 0 0 vdd vdd b1 sky130_fd_sc_hd__buf_2
cbuffer1 b1 0 10f

* q1 mid
vcenter2 source2 ramp {center2}
rfeed2 source2 in2 300
cfeed2 in2 0 0.5p
xlatch2 vdd 0 clkq t12 in2 q2 qb2 strongarm
xbuffer2 q2 0 0 vdd vdd b2 sky130_fd_sc_hd__buf_2
cbuffer2 b2 0 10f

* q1 high
vcenter3 source3 ramp {center3}
rfeed3 source3 in3 300
cfeed3 in3 0 0.5p
xlatch3 vdd 0 clkq t15 in3 q3 qb3 strongarm
xbuffer3 q3 0 0 vdd vdd b3 sky130_fd_sc_hd__buf_2
cbuffer3 b3 0 10f

* q2 low
vcenter4 source4 ramp {center4}
rfeed4 source4 in4 300
cfeed4 in4 0 0.5p
xlatch4 vdd 0 clkq t11 in4 q4 qb4 strongarm
xbuffer4 q4 0 0 vdd vdd b4 sky130_fd_sc_hd__buf_2
cbuffer4 b4 0 10f

* q2 mid
vcenter5 source5 ramp {center5}
rfeed5 source5 in5 300
cfeed5 in5 0 0.5p
xlatch5 vdd 0 clkq t12 in5 q5 qb5 strongarm
xbuffer5 q5 0 0 vdd vdd b5 sky130_fd_sc_hd__buf_2
cbuffer5 b5 0 10f

* q2 high
vcenter6 source6 ramp {center6}
rfeed6 source6 in6 300
cfeed6 in6 0 0.5p
xlatch6 vdd 0 clkq t13 in6 q6 qb6 strongarm
xbuffer6 q6 0 0 vdd vdd b6 sky130_fd_sc_hd__buf_2
cbuffer6 b6 0 10f

* timer low and high, the timer's latches on the taps they watch
vcenter7 source7 ramp {center7}
rfeed7 source7 in7 300
cfeed7 in7 0 0.5p
xlatch7 vdd 0 clkq t9 in7 q7 qb7 strongarm
xbuffer7 q7 0 0 vdd vdd b7 sky130_fd_sc_hd__buf_2
cbuffer7 b7 0 10f

vcenter8 source8 ramp {center8}
rfeed8 source8 in8 300
cfeed8 in8 0 0.5p
xlatch8 vdd 0 clkq t15 in8 q8 qb8 strongarm
xbuffer8 q8 0 0 vdd vdd b8 sky130_fd_sc_hd__buf_2
cbuffer8 b8 0 10f

.control
set num_threads=1
set wr_vecnames
op
wrdata taps.txt v(t9) v(t11) v(t12) v(t13) v(t15)
set wr_singlescale
save v(clkq) v(source1) v(q1) v(source2) v(q2) v(source3) v(q3) v(source4) v(q4) v(source5) v(q5) v(source6) v(q6) v(source7) v(q7) v(source8) v(q8)
tran 0.1n $&stop 0 1n
wrdata ramp.txt v(clkq) v(source1) v(q1) v(source2) v(q2) v(source3) v(q3) v(source4) v(q4) v(source5) v(q5) v(source6) v(q6) v(source7) v(q7) v(source8) v(q8)
rusage all
.endc
.end
