quantizer decision delay at 1 mV
.include $ROOT/spice/quantizer.spice
.param period={1 / 6.144meg}
.param start=20n
* each decision's input level is reached 10 ns after the falling clock edge ahead of it
.param change1={start + 0.5 * period + 10n}
.param change2={change1 + period}
.param change3={change2 + period}
.param change4={change3 + period}
.param change5={change4 + period}
.param change6={change5 + period}
.param change7={change6 + period}
.param change8={change7 + period}
.csparam stop={start + 8.5 * period}

* supply and references with their source resistance
vsupply vdd 0 {vdd}
vrefp_source refp 0 {vrefp}
rrefp refp vrefp 10
vrefn_source refn 0 {vrefn}
rrefn refn vrefn 10
vcm_source cm 0 {vcm}
rcm cm vcm 10

xladder vrefp vrefn 0 t9 t11 t12 t13 t15 ladder

* sample clock as the logic drives it, through a kit buffer to six latches
vclock clocksource 0 pulse(0 {vdd} {start - 100p} 200p 200p {period / 2 - 200p} {period})
rclock clocksource sclk 50
xclock sclk 0 0 vdd vdd clkq sky130_fd_sc_hd__buf_4
cclock clkq 0 60f

* As in the quantizer_delay bench, each latch in turn 30 mV above its trip point, then 1 mV
* below and 1 mV above it; trip1 to trip6 are the latches' input levels at which they turn.
vinput1 source1 0 pwl(0 {trip1 + 0.03} {change1} {trip1 + 0.03} {change1 + 5n} {trip1 - 0.001}
+ {change2} {trip1 - 0.001} {change2 + 5n} {trip1 + 0.001} {change3} {trip1 + 0.001} {change3 + 5n} {trip2 + 0.03}
+ {change4} {trip2 + 0.03} {change4 + 5n} {trip2 - 0.001} {change5} {trip2 - 0.001} {change5 + 5n} {trip2 + 0.001}
+ {change6} {trip2 + 0.001} {change6 + 5n} {trip3 + 0.03} {change7} {trip3 + 0.03} {change7 + 5n} {trip3 - 0.001}
+ {change8} {trip3 - 0.001} {change8 + 5n} {trip3 + 0.001})
rinput1 source1 v1 300
cinput1 v1 0 0.5p
vinput2 source2 0 pwl(0 {trip4 + 0.03} {change1} {trip4 + 0.03} {change1 + 5n} {trip4 - 0.001}
+ {change2} {trip4 - 0.001} {change2 + 5n} {trip4 + 0.001} {change3} {trip4 + 0.001} {change3 + 5n} {trip5 + 0.03}
+ {change4} {trip5 + 0.03} {change4 + 5n} {trip5 - 0.001} {change5} {trip5 - 0.001} {change5 + 5n} {trip5 + 0.001}
+ {change6} {trip5 + 0.001} {change6 + 5n} {trip6 + 0.03} {change7} {trip6 + 0.03} {change7 + 5n} {trip6 - 0.001}
+ {change8} {trip6 - 0.001} {change8 + 5n} {trip6 + 0.001})
rinput2 source2 v2 300
cinput2 v2 0 0.5p
xquant1 vdd 0 clkq v1 t9 t12 t15 k1lo k1mid k1hi quantizer
xquant2 vdd 0 clkq v2 t11 t12 t13 k2lo k2mid k2hi quantizer

* latch outputs into the logic, wire estimates
xbuffer1lo k1lo 0 0 vdd vdd q1lo sky130_fd_sc_hd__buf_2
cq1lo q1lo 0 10f
xbuffer1mid k1mid 0 0 vdd vdd q1mid sky130_fd_sc_hd__buf_2
cq1mid q1mid 0 10f
xbuffer1hi k1hi 0 0 vdd vdd q1hi sky130_fd_sc_hd__buf_2
cq1hi q1hi 0 10f
xbuffer2lo k2lo 0 0 vdd vdd q2lo sky130_fd_sc_hd__buf_2
cq2lo q2lo 0 10f
xbuffer2mid k2mid 0 0 vdd vdd q2mid sky130_fd_sc_hd__buf_2
cq2mid q2mid 0 10f
xbuffer2hi k2hi 0 0 vdd vdd q2hi sky130_fd_sc_hd__buf_2
cq2hi q2hi 0 10f

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
save sclk q1lo q1mid q1hi q2lo q2mid q2hi
tran 0.1n $&stop 0 0.25n
wrdata decisions.txt v(sclk) v(q1lo) v(q1mid) v(q1hi) v(q2lo) v(q2mid) v(q2hi)
rusage all
.endc
.end
