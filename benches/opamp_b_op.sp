opamp_b operating point, output range and supply current
vdd vdd 0 {vdd}
vdda vdda 0 {vdd}
vcm vcm 0 {vcm}

vpd pd 0 0
xbias vdd 0 pd ib3 ib4 parkout bias_b
vsense ib3 ibias 0

* in unity feedback at vcm, loaded like integrator3: ra4 into a virtual ground at vcm
* and three latch inputs
xdut vdda 0 vcm out out ibias pd opamp_b
rload out vcm 163k
cload out 0 90f

* the second output of the bias cell into an inverting stage of gain -1, for the
* output range
vsweep sweep vcm 0
rin2 sweep x 1meg
rfb2 out2 x 1meg
xamp2 vdd 0 vcm x out2 ib4 pd opamp_b
rload2 out2 vcm 163k

.control
set num_threads=1
op

let supply_ua = -i(vdda) * 1e6
let ibias_ua = i(vsense) * 1e6
let out_v = v(out)
let offset_mv = (v(out) - v(vcm)) * 1000
let ab_control_v = v(xdut.gp) - v(xdut.gn)
let gp_v = v(xdut.gp)
let gn_v = v(xdut.gn)
let vbp_v = v(xdut.vbp)
let vbn_v = v(xdut.vbn)
let iq_ua = abs(@m.xdut.xmp.msky130_fd_pr__pfet_01v8_lvt[id]) * 1e6

* every device, and the least vds - vdsat among them
let margin = 10
set least = none
foreach dev xm0 xm5 xm6 xm6c xm9 xm7 xm1 xm2 xm1c xm2c xmcn xmbn1 xmbn2 xmn
  let id = abs(@m.xdut.{$dev}.msky130_fd_pr__nfet_01v8_lvt[id]) * 1e6
  let vgs = abs(@m.xdut.{$dev}.msky130_fd_pr__nfet_01v8_lvt[vgs])
  let vds = abs(@m.xdut.{$dev}.msky130_fd_pr__nfet_01v8_lvt[vds])
  let vdsat = abs(@m.xdut.{$dev}.msky130_fd_pr__nfet_01v8_lvt[vdsat])
  echo $dev: id $&id uA, vgs $&vgs, vds $&vds, vdsat $&vdsat
  if vds - vdsat < margin
    let margin = vds - vdsat
    set least = $dev
  end
end
foreach dev xmpb xm8 xm10 xm3 xm4 xmcp xmbp1 xmbp2 xmp
  let id = abs(@m.xdut.{$dev}.msky130_fd_pr__pfet_01v8_lvt[id]) * 1e6
  let vgs = abs(@m.xdut.{$dev}.msky130_fd_pr__pfet_01v8_lvt[vgs])
  let vds = abs(@m.xdut.{$dev}.msky130_fd_pr__pfet_01v8_lvt[vds])
  let vdsat = abs(@m.xdut.{$dev}.msky130_fd_pr__pfet_01v8_lvt[vdsat])
  echo $dev: id $&id uA, vsg $&vgs, vsd $&vds, vdsat $&vdsat
  if vds - vdsat < margin
    let margin = vds - vdsat
    set least = $dev
  end
end
let margin_min_mv = margin * 1000
print supply_ua ibias_ua iq_ua out_v offset_mv ab_control_v gp_v gn_v vbp_v vbn_v margin_min_mv
echo least margin at $least

* output range: loop error of the inverting stage within 2 mV of its value at vcm
dc vsweep -1.1 1.1 0.01
let error = abs(v(x) - v(x)[110])
meas dc swing_high_v find v(out2) when error=2m fall=1
meas dc swing_low_v find v(out2) when error=2m rise=1
.endc
.end
