opamp and opamp1 operating point, output range and supply current
vdd vdd 0 {vdd}
vdda vdda 0 {vdd}
vdda1 vdda1 0 {vdd}
vcm vcm 0 {vcm}

xbias vdd 0 ib1 ib2 bias
vsense ib2 ibias 0
vsense1 ib1 ibias1 0

* each amplifier in unity feedback at vcm, loaded like integrator1: ra into a virtual
* ground at vcm and three latch inputs
xdut vdda 0 vcm out out ibias opamp
rload out vcm 80k
cload out 0 90f
xdut1 vdda1 0 vcm out1 out1 ibias1 opamp1
rload1 out1 vcm 80k
cload1 out1 0 90f

* a second bias cell into an inverting stage of gain -1 around each amplifier, for the
* output range
xbias2 vdd 0 ib3 ib4 bias
vsweep sweep vcm 0
rin2 sweep x 100k
rfb2 out2 x 100k
xamp2 vdd 0 vcm x out2 ib3 opamp
rload2 out2 vcm 80k
rin3 sweep y 100k
rfb3 out3 y 100k
xamp3 vdd 0 vcm y out3 ib4 opamp1
rload3 out3 vcm 80k

.control
set num_threads=1
op

* opamp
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

* opamp1
let opamp1_supply_ua = -i(vdda1) * 1e6
let opamp1_ibias_ua = i(vsense1) * 1e6
let opamp1_out_v = v(out1)
let opamp1_offset_mv = (v(out1) - v(vcm)) * 1000
let opamp1_ab_control_v = v(xdut1.gp) - v(xdut1.gn)
let opamp1_gp_v = v(xdut1.gp)
let opamp1_gn_v = v(xdut1.gn)
let opamp1_vbp_v = v(xdut1.vbp)
let opamp1_vbn_v = v(xdut1.vbn)
let opamp1_iq_ua = abs(@m.xdut1.xmp.msky130_fd_pr__pfet_01v8_lvt[id]) * 1e6
let opamp1_tail_ua = abs(@m.xdut1.xm5.msky130_fd_pr__nfet_01v8_lvt[id]) * 1e6

let margin = 10
set least = none
foreach dev xm0 xm5 xm6 xm6c xm9 xm7 xm1 xm2 xm1c xm2c xmcn xmbn1 xmbn2 xmn
  let id = abs(@m.xdut1.{$dev}.msky130_fd_pr__nfet_01v8_lvt[id]) * 1e6
  let vgs = abs(@m.xdut1.{$dev}.msky130_fd_pr__nfet_01v8_lvt[vgs])
  let vds = abs(@m.xdut1.{$dev}.msky130_fd_pr__nfet_01v8_lvt[vds])
  let vdsat = abs(@m.xdut1.{$dev}.msky130_fd_pr__nfet_01v8_lvt[vdsat])
  echo opamp1 $dev: id $&id uA, vgs $&vgs, vds $&vds, vdsat $&vdsat
  if vds - vdsat < margin
    let margin = vds - vdsat
    set least = $dev
  end
end
foreach dev xmpb xm8 xm10 xm3 xm4 xmcp xmbp1 xmbp2 xmp
  let id = abs(@m.xdut1.{$dev}.msky130_fd_pr__pfet_01v8_lvt[id]) * 1e6
  let vgs = abs(@m.xdut1.{$dev}.msky130_fd_pr__pfet_01v8_lvt[vgs])
  let vds = abs(@m.xdut1.{$dev}.msky130_fd_pr__pfet_01v8_lvt[vds])
  let vdsat = abs(@m.xdut1.{$dev}.msky130_fd_pr__pfet_01v8_lvt[vdsat])
  echo opamp1 $dev: id $&id uA, vsg $&vgs, vsd $&vds, vdsat $&vdsat
  if vds - vdsat < margin
    let margin = vds - vdsat
    set least = $dev
  end
end
let opamp1_margin_min_mv = margin * 1000
print opamp1_supply_ua opamp1_ibias_ua opamp1_tail_ua opamp1_iq_ua opamp1_out_v opamp1_offset_mv
print opamp1_ab_control_v opamp1_gp_v opamp1_gn_v opamp1_vbp_v opamp1_vbn_v opamp1_margin_min_mv
echo opamp1 least margin at $least

* output range: loop error of each inverting stage within 2 mV of its value at vcm
dc vsweep -1.1 1.1 0.01
let error = abs(v(x) - v(x)[110])
meas dc swing_high_v find v(out2) when error=2m fall=1
meas dc swing_low_v find v(out2) when error=2m rise=1
let error1 = abs(v(y) - v(y)[110])
meas dc opamp1_swing_high_v find v(out3) when error1=2m fall=1
meas dc opamp1_swing_low_v find v(out3) when error1=2m rise=1
.endc
.end
