.subckt timer vdd vss vrefp vrefn t9 t15 clk discharge dither chop low high

* replica of the stage-1 time constant
xreplica vdd vss vrefp vrefn discharge dither ramp rc_timer

* Each latch sees ramp and tap through its own chopper, swapped on alternate runs with the
* logic reading the inverted decision, so each latch's trip offset enters the mean of two
* runs once with each sign.
xinvchop chop vss vss vdd vdd chop_n sky130_fd_sc_hd__inv_2
xchoplow vdd vss ramp t9 chop chop_n lowp lown chopper
xchophigh vdd vss ramp t15 chop chop_n highp highn chopper

* quantizer latches, q rising once inp lies above inn at a rising clk edge
xlow vdd vss clk lowp lown low lowb strongarm
xhigh vdd vss clk highp highn high highb strongarm

* wire estimate, 150 um of metal2 from the string to the plates, switch and both choppers
cramp ramp vss 30f

.ends timer
