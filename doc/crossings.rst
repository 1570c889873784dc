Crossings
=========

The four sign-off corners pair slow transistors with high R C at low supply and fast transistors
with low R C at high supply. The specification's ranges (1.62 to 1.98 V, -20 to 85 C, every
process and passive corner) also allow the pairings below, where the constant-gm bias, the
amplifier headroom and the R C product move against each other. Each block's shortest bench is
run once at each of them, outside CI, with ``make crossings`` (``signoff run
benches/crossings/crossings.toml``). That configuration holds its own limits, taken from the
specification's rows for the same figures, and has no lock.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Process
     - Supply (V)
     - Temperature (C)
     - res_high_po, cap_mim_m3_1
     - Case
   * - ff_hot_low
     - ff
     - 1.62
     - 85
     - typical
     - fast and hot at low supply
   * - ss_hot_rc_low
     - ss
     - 1.62
     - 85
     - low
     - slow transistors against fast passives
   * - ff_cold_rc_high
     - ff
     - 1.98
     - -20
     - high
     - fast transistors against slow passives

Slow and cold at low supply is the sign-off corner ss_cold and is not repeated here.

Results
-------

Every figure below comes from the schematics (xschem cells with junction areas and estimated
wire loads), from one run of ``make crossings`` that ended SIGNOFF PASS. The run used opamp1 with
its input pair at W = 320 um, L = 0.5 um in 40 fingers, the mirror load at 144/1.5 um, the
Miller capacitor on one 48 x 48 um plate and the nulling resistor at 1.41/5.64 um.

.. list-table::
   :header-rows: 1

   * - Figure (bench)
     - Limit
     - ff_hot_low
     - ss_hot_rc_low
     - ff_cold_rc_high
   * - Integrator-1 loop UGB, MHz (integrator1_loop)
     - at least 35
     - 43.1
     - 68.3
     - 67.5
   * - Integrator-1 phase margin, deg (integrator1_loop)
     - at least 50
     - 84.5
     - 69.2
     - 86.3
   * - Amplifier 1 DC gain, dB (integrator1_loop)
     - at least 60
     - 73.7
     - 78.3
     - 78.7
   * - Input resistance, kOhm (integrator1_loop)
     - at least 50
     - 71.6
     - 60.1
     - 77.4
   * - Integrator-2 loop UGB, MHz (integrator2_loop)
     - at least 35
     - 56.1
     - 70.7
     - 56.5
   * - Integrator-2 phase margin, deg (integrator2_loop)
     - at least 50
     - 67.2
     - 58.6
     - 80.2
   * - Amplifier 2 DC gain, dB (integrator2_loop)
     - at least 60
     - 68.8
     - 71.6
     - 71.9
   * - Least vds - vdsat in the amplifier, mV (opamp_op)
     - at least 0
     - 67
     - 122
     - 190
   * - Bias settling from the supply ramp, us (startup)
     - at most 5
     - 1.11
     - 1.14
     - 1.00
   * - Comparator path at 1 mV overdrive, ns (quantizer_delay)
     - at most 18
     - 11.0
     - 16.1
     - 8.0
   * - DAC driver on-resistance to vrefp, Ohm (dac_ron)
     - at most 200
     - 136
     - 163
     - 114
   * - DAC driver on-resistance to vrefn, Ohm (dac_ron)
     - at most 200
     - 116
     - 148
     - 68
   * - Rd1 unit, kOhm (rc_spread)
     - 84.09 to 116.74
     - 104.2
     - 87.4
     - 112.3
   * - C1 plate, pF (rc_spread)
     - 2.855 to 3.612
     - 3.224
     - 2.856
     - 3.612

Every row is met. The lowest integrator-1 UGB of any corner falls at ff_hot_low, 43.1 MHz
against 46.5 MHz at ss_hot in the sign-off runs, which leaves 8 MHz above the limit. The lowest
integrator-2 phase margin, 58.6 degrees, comes with fast passives on slow transistors, against
64.1 degrees at ff_cold. The Rd1 and C1 rows are stretch rows that place the R C product against
the span of the four sign-off corners (240 to 422 ns), over which the loop coefficients were
chosen. At the crossings it runs from 250 ns (ss_hot_rc_low) to 406 ns (ff_cold_rc_high), so
every crossing stays inside that span.
