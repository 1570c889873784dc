quantizer decision delay and tap kickback

.include ../spice/quantizer.spice
.param tper=162.76n t0=20n

* supplies and reference rails
vdd vdd 0 {vdd}
vrp vrefp_src 0 {vrefp}
vrn vrefn_src 0 {vrefn}
rrp vrefp_src vrefp 10
rrn vrefn_src vrefn 10

xlad vrefp vrefn 0 t9 t11 t12 t13 t15 ladder

* sample clock through a kit buffer, edge at t0 + n tper
vclk clk_src 0 pulse(0 {vdd} {t0-0.5n} 1n 1n {tper/2-1n} {tper})
rclk clk_src clk_in 50
xckb clk_in 0 0 vdd vdd clk sky130_fd_sc_hd__buf_4
cclk clk 0 30f

* integrator outputs, 300 Ohm and 0.5 pF output estimate, wire included
* levels change 10 ns after each falling edge, tap +30 mV, -1 mV, +1 mV around each tap in turn
.param tsw=81.38n
vin1 vin1_src 0 pwl(0 0.78
+ {t0+tsw+10n} 0.78 {t0+tsw+15n} 0.749
+ {t0+1*tper+tsw+10n} 0.749 {t0+1*tper+tsw+15n} 0.751
+ {t0+2*tper+tsw+10n} 0.751 {t0+2*tper+tsw+15n} 0.93
+ {t0+3*tper+tsw+10n} 0.93 {t0+3*tper+tsw+15n} 0.899
+ {t0+4*tper+tsw+10n} 0.899 {t0+4*tper+tsw+15n} 0.901
+ {t0+5*tper+tsw+10n} 0.901 {t0+5*tper+tsw+15n} 1.08
+ {t0+6*tper+tsw+10n} 1.08 {t0+6*tper+tsw+15n} 1.049
+ {t0+7*tper+tsw+10n} 1.049 {t0+7*tper+tsw+15n} 1.051)
vin2 vin2_src 0 pwl(0 0.88
+ {t0+tsw+10n} 0.88 {t0+tsw+15n} 0.849
+ {t0+1*tper+tsw+10n} 0.849 {t0+1*tper+tsw+15n} 0.851
+ {t0+2*tper+tsw+10n} 0.851 {t0+2*tper+tsw+15n} 0.93
+ {t0+3*tper+tsw+10n} 0.93 {t0+3*tper+tsw+15n} 0.899
+ {t0+4*tper+tsw+10n} 0.899 {t0+4*tper+tsw+15n} 0.901
+ {t0+5*tper+tsw+10n} 0.901 {t0+5*tper+tsw+15n} 0.98
+ {t0+6*tper+tsw+10n} 0.98 {t0+6*tper+tsw+15n} 0.949
+ {t0+7*tper+tsw+10n} 0.949 {t0+7*tper+tsw+15n} 0.951)
rin1 vin1_src vin1 300
rin2 vin2_src vin2 300
cin1 vin1 0 0.5p
cin2 vin2 0 0.5p

xq1 vdd 0 clk vin1 t9 t12 t15 q1lo q1mid q1hi quantizer
xq2 vdd 0 clk vin2 t11 t12 t13 q2lo q2mid q2hi quantizer

* code buffers, each loaded by a flop input and wire
xb1 q1lo 0 0 vdd vdd b1lo sky130_fd_sc_hd__buf_2
xb2 q1mid 0 0 vdd vdd b1mid sky130_fd_sc_hd__buf_2
xb3 q1hi 0 0 vdd vdd b1hi sky130_fd_sc_hd__buf_2
xb4 q2lo 0 0 vdd vdd b2lo sky130_fd_sc_hd__buf_2
xb5 q2mid 0 0 vdd vdd b2mid sky130_fd_sc_hd__buf_2
xb6 q2hi 0 0 vdd vdd b2hi sky130_fd_sc_hd__buf_2
cb1 b1lo 0 10f
cb2 b1mid 0 10f
cb3 b1hi 0 10f
cb4 b2lo 0 10f
cb5 b2mid 0 10f
cb6 b2hi 0 10f

.control
set num_threads=1
save clk vdd vrefp vrefp_src vrefn t9 t11 t12 t13 t15 b1lo b1mid b1hi b2lo b2mid b2hi vin1 vin2 q1lo q2lo
tran 0.1n 1.44u

let tper = 162.76n
let t0 = 20n
let vh = v(vdd)[0]/2
let vhi = 0.9*v(vdd)[0]
let vlo = 0.1*v(vdd)[0]
let ok = 1

* ladder taps before the first edge
let span = v(vrefp)[0] - v(vrefn)[0]
meas tran q9 find v(t9) at=15n
meas tran q11 find v(t11) at=15n
meas tran q12 find v(t12) at=15n
meas tran q13 find v(t13) at=15n
meas tran q15 find v(t15) at=15n
let quiet = vector(5)
let quiet[0] = q9
let quiet[1] = q11
let quiet[2] = q12
let quiet[3] = q13
let quiet[4] = q15
compose index values 9 11 12 13 15
let ideal = v(vrefn)[0] + span*index/24
let tap_error_mv = 1000*vecmax(abs(quiet - ideal))
let ladder_ua = 1e6*(v(vrefp_src)[0] - v(vrefp)[0])/10

* edge to settled code buffer, rise in periods 1 4 7 and fall in 2 5 8
let worst = 0
compose rises values 1 4 7 1 4 7
let k = 0
foreach node b1lo b1mid b1hi b2lo b2mid b2hi
  let n = rises[k]
  let tfrom = t0 + n*tper - 5n
  let tto = tfrom + tper/2
  let te = -1
  meas tran te when v(clk)=$&vh rise=1 from=$&tfrom
  let tq = -1
  meas tran tq when v($node)=$&vhi rise=1 from=$&te to=$&tto
  if te < 0 or tq < 0
    let ok = 0
  else
    let worst = max(worst, tq - te)
  end
  let tfrom = tfrom + tper
  let tto = tto + tper
  let te = -1
  meas tran te when v(clk)=$&vh rise=1 from=$&tfrom
  let tq = -1
  meas tran tq when v($node)=$&vlo fall=1 from=$&te to=$&tto
  if te < 0 or tq < 0
    let ok = 0
  else
    let worst = max(worst, tq - te)
  end
  let k = k + 1
end

* tap disturbance just before every clock edge, and its peak
let kick = 0
let peak = 0
let tstart = t0 - 1n
let j = 0
foreach tap t9 t11 t12 t13 t15
  let dev = abs(v($tap) - quiet[j])
  meas tran pk max dev from=$&tstart to=1.43u
  let peak = max(peak, pk)
  let e = 1
  while e < 18
    let ts = t0 + e*tper/2 - 0.5n
    meas tran vs find v($tap) at=$&ts
    let kick = max(kick, abs(vs - quiet[j]))
    let e = e + 1
  end
  let j = j + 1
end

if ok > 0
  let delay_ns = 1e9*worst
  print delay_ns
else
  echo "delay: a decision at 1 mV overdrive failed to switch"
end
let kickback_mv = 1000*kick
let kickback_peak_mv = 1000*peak
print kickback_mv kickback_peak_mv tap_error_mv ladder_ua
.endc
.end
