loop crossing search on a loop gain with a known answer

* L(s) = K s / ((1 + s/wa) (1 + s/wb) (1 + s/wd)), fa = 1 kHz, fb = 100 kHz, fd = 12 MHz
* K sets |L| = 1 at fc = 12 MHz:
*   K = sqrt(1 + (fc/fa)^2) sqrt(1 + (fc/fb)^2) sqrt(1 + (fc/fd)^2) / (2 pi fc)
*     = 12000.00004 x 120.00417 x 1.41421 / 7.539822e7 = 2.701043e-2 s
* phase at fc: 90 - atan(12000) - atan(120) - atan(1) = 90 - 89.99523 - 89.52255 - 45
*   = -134.51777 deg, so the phase margin is 45.48223 deg
* L rises through 0 dB near 1 / (2 pi K) = 5.89 Hz, holds 44.5 dB between fa and fb, and falls
* through 0 dB at fc, so the search must skip the low crossing. fc lies between grid points.

* frequency grid of the loop decks
vgrid grid 0 dc 0 ac 1
rgrid grid 0 1k

.control
set num_threads=1
ac dec 40 1 1g
let f = real(frequency)
let s = j(2 * pi * f)
let fa = 1e3
let fb = 100e3
let fd = 12e6
let fc = 12e6
let gain = sqrt(1 + (fc / fa)^2) * sqrt(1 + (fc / fb)^2) * sqrt(1 + (fc / fd)^2) / (2 * pi * fc)
let ugb_hand = fc / 1e6
let pm_hand = 180 + 90 - 180 / pi * (atan(fc / fa) + atan(fc / fb) + atan(fc / fd))

* two crossings
let loop = gain * s / ((1 + s / (2 * pi * fa)) * (1 + s / (2 * pi * fb)) * (1 + s / (2 * pi * fd)))
let gdb = db(loop)
let gph = 180 / pi * cph(loop)
source $ROOT/benches/crossing.ngs
let found_two = crossing_found
if found_two > 0
  let ugb_error_pct = 100 * abs(ugb_mhz - ugb_hand) / ugb_hand
  let pm_error_pct = 100 * abs(pm_deg - pm_hand) / pm_hand
end

* rising crossing alone, which must give no figure
let loop = gain * s / (1 + s / (2 * pi * fa))
let gdb = db(loop)
let gph = 180 / pi * cph(loop)
source $ROOT/benches/crossing.ngs
let found_rising = crossing_found

* the first loop with a floor of -1 dB from 20 MHz up, as a loop solved with rounding noise
* at the top, and with a resonance at 200 MHz that crosses 0 dB twice more: neither may give a figure
let first = gain * s / ((1 + s / (2 * pi * fa)) * (1 + s / (2 * pi * fb)) * (1 + s / (2 * pi * fd)))
let loop = first + 0.89
let gdb = db(loop)
let gph = 180 / pi * cph(loop)
source $ROOT/benches/crossing.ngs
let found_floor = crossing_found
let loop = first + 3 * (s / (20 * pi * 200e6)) / (1 + s / (20 * pi * 200e6) + (s / (2 * pi * 200e6))^2)
let gdb = db(loop)
let gph = 180 / pi * cph(loop)
source $ROOT/benches/crossing.ngs
let found_second = crossing_found

if found_two > 0 and found_rising = 0 and found_floor = 0 and found_second = 0
  let error_pct = max(ugb_error_pct, pm_error_pct)
  print ugb_hand pm_hand ugb_error_pct pm_error_pct error_pct
else
  echo "loop_crossing: falling crossing missed, or found where there is none"
end
.endc
.end
