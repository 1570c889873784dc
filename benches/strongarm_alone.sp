strongarm alone, decision delay at 1 mV overdrive through the code buffer
.param tper=162.76n t0=20n tsw=81.38n

vdd vdd 0 {vdd}

* sample clock through a kit buffer, loaded by the quantizer's other latches, whose
* inputs sit on a quiet source of their own
vclk clk_src 0 pulse(0 {vdd} {t0-0.5n} 1n 1n {tper/2-1n} {tper})
rclk clk_src clk_in 50
xckb clk_in 0 0 vdd vdd clk sky130_fd_sc_hd__buf_4
cclk clk 0 30f
vrest rest 0 0.9
xl1 vdd 0 clk rest rest l1q l1qb strongarm
xl2 vdd 0 clk rest rest l2q l2qb strongarm
xl3 vdd 0 clk rest rest l3q l3qb strongarm
xl4 vdd 0 clk rest rest l4q l4qb strongarm
xl5 vdd 0 clk rest rest l5q l5qb strongarm

* ladder tap at 0.9 V: 12 segments either side and its 5.5 pF plate
vtap tap_src 0 0.9
rtap tap_src tap 11.9k
ctap tap 0 5.5p

* integrator output, 300 Ohm and 0.5 pF; the level changes 10 ns after each falling edge:
* tap +30 mV, -1 mV, +1 mV, -30 mV, +1 mV, -1 mV
vin vin_src 0 pwl(0 0.93
+ {t0+tsw+10n} 0.93 {t0+tsw+15n} 0.899
+ {t0+1*tper+tsw+10n} 0.899 {t0+1*tper+tsw+15n} 0.901
+ {t0+2*tper+tsw+10n} 0.901 {t0+2*tper+tsw+15n} 0.87
+ {t0+3*tper+tsw+10n} 0.87 {t0+3*tper+tsw+15n} 0.901
+ {t0+4*tper+tsw+10n} 0.901 {t0+4*tper+tsw+15n} 0.899)
rin vin_src vin 300
cin vin 0 0.5p

xdut vdd 0 clk tap vin q qb strongarm

* code buffer as in the quantizer, with its wire and the flop it drives
cwire q 0 10f
xbuf q 0 0 vdd vdd code sky130_fd_sc_hd__buf_2
ccode code 0 10f

.control
set num_threads=1
save vdd clk q qb code vin tap
tran 0.1n 0.99u

let tper = 162.76n
let t0 = 20n
let vh = v(vdd)[0]/2
let vhi = 0.9*v(vdd)[0]
let vlo = 0.1*v(vdd)[0]

* rises in periods 1 and 5, falls in 2 and 4
let ok = 1
let worst = 0
compose periods values 1 2 4 5
compose rising values 1 0 0 1
let k = 0
while k < 4
  let n = periods[k]
  let tfrom = t0 + n*tper - 5n
  let tto = tfrom + tper/2
  let te = -1
  meas tran te when v(clk)=$&vh rise=1 from=$&tfrom
  let tq = -1
  if rising[k] > 0
    meas tran tq when v(code)=$&vhi rise=1 from=$&te to=$&tto
  else
    meas tran tq when v(code)=$&vlo fall=1 from=$&te to=$&tto
  end
  if te < 0 or tq < 0
    let ok = 0
  else
    let worst = max(worst, tq - te)
  end
  let k = k + 1
end

if ok > 0
  let delay_ns = 1e9*worst
  print delay_ns
else
  echo "strongarm_alone: a decision at 1 mV overdrive failed to switch"
end
.endc
.end
