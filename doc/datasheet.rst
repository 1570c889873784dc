Datasheet
=========

The converter is a 2-bit, second-order, continuous-time noise-shaping A/D converter for a 192 kHz
baseband channel, sampled at 6.144 MS/s from a 24.576 MHz clock, in SKY130 with 1.8 V devices.
Two first-order RC-integrator loops run in cascade. An analog adder at the second integrator's
virtual ground removes the input, so the signal passes through one integrator and the
quantization noise through two. Each loop has a 2-bit flash quantizer of three StrongARM latches
on a res_high_po ladder, and pulse-width-modulated res_high_po DACs switched at four times the
sample rate between 0.3 V and 1.5 V. The conversion logic decodes both quantizers, drives the
PWM DACs and combines the two codes into::

    y[n] = k1[n-1] - w (k2[n] - k2[n-1])

where w estimates 1/a1, the reciprocal of the first loop's gain. w comes from a replica of the
first integrator's time constant (cell rc_timer, drawn with Rd1's resistor unit and C1's plate):
the logic counts clock periods while a string of 103 resistor units charges three plates from
t9 to t15, with a dither string and chopped latches, and sets w = S / (A1 N0 32) from the sum S
of 32 counts, with A1 = 0.9685 and N0 = 52.71 set at tt from the model's reference weight and
the drawn replica's count. An input selects the plain combiner (w = 1).

Operating conditions
--------------------

========================  ==========================  =========================================
Quantity                  Value                       Note
========================  ==========================  =========================================
Supply vdd                1.62 to 1.98 V              1.8 V typical
Temperature               -20 to 85 C
Clock clk                 24.576 MHz                  sample rate 6.144 MS/s, band 192 kHz
Common mode vcm           0.9 V                       from the bench
DAC rails vrefp, vrefn    1.5 V, 0.3 V                also the ladder's ends
Input vin                 0.8 Vpp full scale          about vcm, through a 1 kOhm source
Input resistance          58.0 to 80.1 kOhm           Rin with Rx, bench integrator1_loop
========================  ==========================  =========================================

Ports
-----

The converter is the subcircuit adc in ``spice/adc.spice``, with the conversion logic as
SystemVerilog in ``rtl/`` (co-simulated in the whole-converter decks).

==============  =========  ====================================================================
Port            Direction  Function
==============  =========  ====================================================================
vdd, vss        supply     1.8 V supply and ground
vin             input      analog input, 0.9 V +/- 0.4 V at full scale
vcm             input      0.9 V common mode of both amplifiers
vrefp, vrefn    input      DAC rails and ladder ends, 1.5 V and 0.3 V
clk             input      24.576 MHz clock
rst_n           input      asynchronous reset, active low, released on a rising clock edge
plain           input      1 selects the plain combiner (w = 1)
code0..code16   output     y, signed two's complement with 12 fractional bits (-4.5 to 7.5)
valid           output     high for one clock period while code holds a new sample
w0..w13         output     w, unsigned with 12 fractional bits, for monitoring
==============  =========  ====================================================================

The ideal transfer, with the nominal 1 kOhm source, is y = 1.5 + 1.07 (vin - vcm) / 0.3 V, so
the 0.8 Vpp full scale spans 2.853 codes. The DC rows are judged against it.

The first valid code comes four samples after reset release, when the modulator has left the
overload that it holds in reset. w holds its reset value, 1 / A1 to 12 fractional bits
(1.0325), until the first average of 32 timer runs ends, about 2060 samples after reset
release. The timer runs every 256 clock periods, and each later average moves w by at most
one step of 1/4096.

Results
-------

Every row of the specification at every corner. The model rows come from the real-number model
(``model/adc_model.sv`` around the product's logic) with its parameters from block runs made at
the same corner, in which integrator1 is the netlist extracted from its layout and every other
block is its schematic. The transistor rows simulate the same netlists. Corners are tt (1.8 V,
27 C), ss_hot (1.62 V, 85 C, res and cap high), ss_cold (1.62 V, -20 C, res and cap high) and
ff_cold (1.98 V, -20 C, res and cap low).

.. list-table::
   :header-rows: 1
   :widths: 30 12 9 9 9 9 12 14

   * - Row
     - Limit
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - Bench
     - Source
   * - Peak SNDR in 192 kHz, weighted combiner (dB)
     - at least 50 (56 stretch)
     - 59.30
     - 56.59
     - 57.20
     - 62.13
     - model
     - model
   * - Same, plain combiner, printed beside (dB)
     -
     - 59.32
     - 49.49
     - 51.48
     - 52.27
     - model
     - model
   * - DC code error under mismatch, worst of 30 samples (%FS)
     - at most 1.5
     - 0.621
     -
     -
     -
     - mismatch
     - model, offset and ratios from block runs at tt_mm, on the earlier DAC driver
   * - Averaged DC code, model against transistors (%FS)
     - at most 0.5
     - 0.033
     - 0.033
     - 0.033
     - 0.000
     - dc
     - model and transistors
   * - DC code error at half scale (%FS)
     - at most 1.5
     - 0.157
     - 0.157
     - 0.256
     - 0.124
     - dc
     - transistors
   * - Power, supply and DAC rails, logic not included (mW)
     - at most 3.0 at tt
     - 0.868
     - 0.712
     - 0.543
     - 1.107
     - dc
     - transistors
   * - Margin from integrator 2's return after reset to the first averaged sample (samples)
     - at least 2
     - 3.50
     - 8.43
     - 4.49
     - 6.50
     - dc
     - transistors
   * - Integrator-1 amplifier UGB in its loop (MHz) (a)
     - at least 35
     - 59.6
     - 46.5
     - 47.4
     - 75.3
     - integrator1_loop
     - transistors
   * - Integrator-1 phase margin (deg) (a)
     - at least 50
     - 76.3
     - 80.3
     - 80.8
     - 73.0
     - integrator1_loop
     - transistors
   * - Amplifier 1 DC gain (dB) (a)
     - at least 60
     - 78.7
     - 77.4
     - 77.5
     - 79.5
     - integrator1_loop
     - transistors
   * - Input resistance, Rin with Rx (kOhm) (a)
     - at least 50
     - 68.8
     - 80.1
     - 76.1
     - 58.0
     - integrator1_loop
     - transistors
   * - Drawn integrator 1 alone on a fixed 10 uA bias, UGB (MHz) (a)
     - at least 35
     - 60.0
     - 53.6
     - 86.1
     - 62.9
     - integrator1_alone (``signoff/integrator1.toml``)
     - extracted integrator1
   * - Integrator-2 amplifier UGB in its loop (MHz) (a)
     - at least 35
     - 61.8
     - 47.0
     - 44.8
     - 82.6
     - integrator2_loop
     - transistors
   * - Integrator-2 phase margin (deg) (a)
     - at least 50
     - 69.4
     - 74.4
     - 76.7
     - 64.1
     - integrator2_loop
     - transistors
   * - Amplifier 2 DC gain (dB) (a)
     - at least 60
     - 71.9
     - 71.4
     - 71.3
     - 72.3
     - integrator2_loop
     - transistors
   * - Bias settling from a 1 us supply ramp (us) (a)
     - at most 5
     - 0.88
     - 1.08
     - 1.12
     - 1.00
     - startup
     - schematic
   * - Comparator, latch and buffer path at 1 mV (ns) (a)
     - at most 18
     - 11.1
     - 16.0
     - 14.7
     - 8.0
     - quantizer_delay
     - schematic
   * - Kickback charge that depends on the decision (% of a full-scale sample charge) (b)
     - at most 0.05
     - 0.00028
     - 0.00021
     - 0.00031
     - 0.00021
     - kickback
     - transistors
   * - Integrator-2 swing at -3 dBFS, 186 kHz, stretch (V)
     - at most 0.3
     - 0.184
     - 0.146
     - 0.132
     - 0.230
     - swing
     - transistors
   * - Replica charge time against its R C (%)
     - at most 3
     - 1.95
     - 1.75
     - 1.99
     - 1.50
     - rc_timer
     - schematic
   * - Crossing search against a known loop gain (% error) (a)
     - at most 0.1
     - 0.0076
     -
     -
     -
     - loop_crossing
     - none
   * - Outputs unknown after reset in Icarus
     - 0
     - 0
     -
     -
     -
     - logic_reset
     - RTL
   * - Failed checks of the logic testbench around the model
     - 0
     - 0 of 41,427
     -
     -
     -
     - logic_bench
     - RTL and model
   * - Routing violations of the logic
     - 0
     - 0
     -
     -
     -
     - logic_flow
     - OpenROAD, sky130hd
   * - Setup slack, slow and fast corners, 5 % derate (ns)
     - at least 0
     - 0.643 (slow), 2.017 (fast)
     -
     -
     -
     - logic_flow
     - OpenROAD, sky130hd
   * - Hold slack, slow and fast corners, 5 % derate (ns)
     - at least 0
     - 0.344 (slow), 0.153 (fast)
     -
     -
     -
     - logic_flow
     - OpenROAD, sky130hd

The runs are ``signoff sim signoff/adc.toml BENCH --corner C`` on the sources of this release,
except the rows marked (a), from the CI run of the commit fcd4229 on blocks and decks unchanged
since, and (b), from the same run, whose deck has since gained the timer's ports, held idle, and
integrates two periods in place of four to fit CI's time (0.00027 % at tt on the new deck).
The mismatch row is the worst of 30 samples at tt_mm (``--samples 30``).

Peak SNDR
---------

The peak SNDR is the lowest over three tones (16.0, 47.9 and 63.8 kHz, fixed bins) of the peak
over input level. A grid of levels from -8 to 0 dBFS is run on records of 65536 codes with one
noise seed, and each combiner's peak is then taken at its best level as the mean of three seeds
on records of 262144 codes, which must agree within 0.5 dB. The records are coherent and start
after the timer's first run. The plain figures combine the same runs' codes with w = 1.

.. image:: sndr_level.png

=========  ===================  ==================  ==========================
Corner     Weighted (dB)        Plain (dB)          Level of the weighted peak
=========  ===================  ==================  ==========================
tt         59.30                59.32               0 dBFS, every tone
ss_hot     56.59                49.49               0 dBFS, every tone
ss_cold    57.20                51.48               0 dBFS, every tone
ff_cold    62.13                52.27               0 dBFS, every tone
=========  ===================  ==================  ==========================

The figures come from the bench model at each corner (``signoff sim signoff/adc.toml model
--corner C``). The three seeds at the peak spread over 0.05 to 0.43 dB. The model ran 58,395 to
66,140 valid codes a second on one thread, with other runs on the machine.

Model against transistors
-------------------------

``make sim`` converts a -6 dBFS sine at 51.0 kHz (17 cycles in 2048 codes, the odd bin nearest
48 kHz) at tt through the whole converter on transistors (integrator1 extracted, the other
blocks schematic, the logic in d_cosim) and through the model with its own block runs at tt, both
from the 320th code on, after the timer's first run. The transistors give an SNDR of 51.0 dB
(7575.1 s of ngspice CPU time for 3,106,642 transient iterations and 755,861 time points, with
other runs on the machine) and the model 52.0 dB. The records hold 64 bins in 192 kHz, so both
figures are coarse. The whole converter's timer counted 49 (w = 0.9727) where the replica's own
bench and the model count 50 (w = 0.9922); the cause was not traced. The model half of that run
stopped on a renamed function and was run again on the saved transistor record
(``benches/sine.py --model-only``). That run predates the present DAC driver and has not been
repeated.

The driver it held, with a pull-up of pfet_01v8_lvt W 40 L 0.35, made each pulse of a code above
0 about 0.18 ns short at tt, and code 0, which has no pulse, not at all, so the charge error
followed the code. On the model with that driver's two delays and edges, a -6 dBFS tone at
51.4 kHz (137 cycles in 16384 codes, mean of four seeds) shows H2 at -69 dBc against -79 dBc with
equal delays, and a -2 dBFS tone at 20.6 kHz (55 cycles) shows H2 at -63 and H3 at -69 dBc
against -88 and -92 dBc. The present driver's two delays lie within 30 ps of each other at every
corner (block runs of the bench model). The kit's ngspice model of res_high_po carries no voltage
coefficient (its terms are commented out), so no transistor run holds one, and the model's
resistors are linear too. ``make sim-second`` runs the same comparison at -2 dBFS near 21 kHz, where the
harmonics up to the ninth fall in the band, and both benches print H2 to H5.

.. image:: spectrum_tt.png

Offset and mismatch
-------------------

The bench mismatch runs the block runs of stage 1 (offset, Rin, Rd1, Roff1 and Rx in one deck),
the ladder and the six comparator trip points for each of 30 samples at tt_mm, then the model at
plus and minus half scale. Figures that leave a 64-code average alone (quantizer delay, timer,
DAC edges and driver resistance) take their tt values. The 30 samples below ran before the DAC
driver's pull-up was resized and have not been run since:

=====================================  =====================================
Figure                                 Value
=====================================  =====================================
opamp1 input offset                    sigma 0.80 mV, mean -0.10 mV, worst 2.14 mV
Rin/Rd1, Roff1/Rd1                     sigma 0.15 %, 0.10 %
comparator trip points                 sigma 3.9 to 5.4 mV for the six latches
DC code error, model                   worst 0.621 %FS, mean 0.223 %FS
stage-1 static error, current balance  worst 0.578 %FS
=====================================  =====================================

The offset is untrimmed.

.. image:: offsets.png

R C timer
---------

The bench rc_timer runs the timer (the drawn replica, its choppers and latches) on the ladder
with the logic itself in d_cosim, and compares the charge time between the taps with R C
ln((vrefp - t9)/(vrefp - t15)) of two more instances of the drawn replica measured in the same
deck. The model bench gives the logic's w at the end of a record and w_ref, the weight that
cancels the first-order leak of e1 in the same record.

=========  ==================  ==============  ========  ========  =======
Corner     Replica periods     Against R C     w         w_ref     Error
=========  ==================  ==============  ========  ========  =======
tt         52.71               +0.92 %         1.0322    1.0345    -0.22 %
ss_hot     68.57               +0.99 %         1.3428    1.3383    +0.34 %
ss_cold    64.94               +0.75 %         1.2720    1.2746    -0.21 %
ff_cold    39.54               +0.81 %         0.7739    0.7760    -0.27 %
=========  ==================  ==============  ========  ========  =======

The replica periods come from the model's block runs (extracted replica, schematic latches),
the charge-time error from the bench rc_timer, and w and w_ref from the model bench, all from
``signoff sim`` runs of the same sources.

Noise
-----

ngspice has no periodic noise analysis, so the input-referred noise is an estimate from
``.noise`` on the front end at its DC point: integrator 1 (extracted) in a DC loop through its
DAC port, loaded by integrator 2, with the 1 kOhm source made noiseless. The model adds it as
white noise at the source, with seeded samples.

=========  ============================  =====================================
Corner     Density (nV/sqrt(Hz))         In-band rms, 1 Hz to 192 kHz (uV)
=========  ============================  =====================================
tt         58.8                          25.8
ss_hot     69.4                          30.4
ss_cold    56.8                          24.9
ff_cold    49.7                          21.8
=========  ============================  =====================================

At tt, Rin gives 40.5 % of the noise power, Rd1 38.1 %, Roff1 9.5 % and opamp1 11.6 % (its input
pair 7.9 %). Against a full-scale sine (0.283 V rms) the tt figure bounds the SNR at 80.8 dB, so
the peak SNDR is set by quantization noise and the stage-1 leak.

Power
-----

=====================================  =======  =================================================
Part                                   tt (mW)  Source
=====================================  =======  =================================================
modulator, supply and DAC rails        0.868    bench dc, transistors, 64 averaged samples
conversion logic                       0.298    bench logic_flow, OpenSTA at tt_025C_1v80 on the
                                                routed netlist with its own default activity
total                                  1.166
=====================================  =======  =================================================

The logic's figure uses OpenSTA's default switching activity, since no activity file is set,
and is likely high. The modulator draws 0.715, 0.546 and 1.111 mW at ss_hot, ss_cold and
ff_cold. The power row of the specification (at most 3.0 mW at tt) is judged on the modulator.

Fourth-order mode
-----------------

adc4 (``spice/adc4.spice``) holds the modulator of adc unchanged as pair A and cascades pair B,
integrators 3 and 4 on the lower-power amplifier opamp_b with quantizers 3 and 4 on quantizer
2's taps, on it (``spice/modulator4.spice``). Integrator 3 takes quantizer 2's error, and
integrator 4 takes integrator 3's. The logic (``rtl/adc4_logic.sv``, ``doc/adc4_logic.rst``)
combines the four codes in fixed point with 12 fractional bits, and its design calculation is
``doc/fourth_order.rst``. Its ports are those of adc with these changes:

==============  =========  ====================================================================
Port            Direction  Function
==============  =========  ====================================================================
order4          input      1 selects the fourth-order code, 0 pair A's second-order code with
                           pair B powered down and parked
code0..code19   output     y, signed two's complement with 12 fractional bits
ready           output     high once the timer's first average has loaded w, in both orders
==============  =========  ====================================================================

ready rises 8191 clock periods (333 us) after reset release, the start-up time to full
accuracy. Before it the codes carry the reset weight, 23 to 33 % off at the R C extremes. In
order 4, valid also waits for pair B to return to its range after reset or a mode change, at
most 32 samples after pair B's power-up. In order 2 pair B draws 2.71 uA at tt.

=========================================================  ==========  ======  ======  =======  =======  ==============
Figure                                                     Limit       tt      ss_hot  ss_cold  ff_cold  Source
=========================================================  ==========  ======  ======  =======  =======  ==============
Peak SNDR, order 4, lowest of three tones (dB)             72          78.66   73.33   74.09    75.86    model
DC code error at half scale, order 4 (%FS)                 1.5         0.156                             transistors
DC code, model against transistors, order 4 (%FS)          0.5         0.040                             both
Power, order 4, modulator (mW)                                         1.218                             transistors
Power, order 2, modulator (mW)                                         0.892                             transistors
Pair B's power in the running converter (mW)               0.35        0.321                             transistors
Pair B's current powered down (uA)                         10          2.71    2.16    2.24     3.54     schematic
First valid code after order 4 rises again (samples)       32          7.82                              transistors
=========================================================  ==========  ======  ======  =======  =======  ==============

The limits are the project's own for the fourth-order mode (``signoff/adc4.toml``), and the
runs are ``signoff sim signoff/adc4.toml BENCH --corner C``: benches model4, dc4 and
pair_b_off. The transistor rows of adc4 have run at tt only. Pair B's resistors from vin lower
the input resistance of adc4 below adc's (the proof's network gives about 65 kOhm at tt and
55 kOhm at ff_cold, not measured on the schematic).

Layout
------

integrator1 is drawn by ``layout/integrator1.tcl`` (320.5 x 96.8 um): the input pair as eight
10-finger units in ABBA BAAB order with dummies, the loads and class-AB sources in matched
groups, a tap ring around each group, the resistors as equal res_high_po units spread through
two rows with dummies, and C1 and the Miller capacitor as single MIM plates. Its DRC, LVS and
extraction are signed off by ``signoff/integrator1.toml``.

.. image:: integrator1_layout.png

strongarm is drawn by ``layout/strongarm.tcl`` (107.7 x 26.2 um) on the same device rows and
channel as the amplifier of integrator1 (``layout/draw.tcl``). The input pair and its
charge-return copies M27 and M28 share one row of one-finger units in common-centroid order
(E A B F F B A E) between dummies, and the cross-coupled nfets and pfets are each interdigitated
between dummies. The clock devices, the output inverters and the NAND latch are placed in their
own groups, each group in its own tap ring. Its DRC, LVS and extraction are checked by
``signoff/strongarm.toml``, whose row (the decision at 1 mV through the code buffer) the drawn
latch does not yet meet. Its channel wiring adds 12 to 18 fF on dp, dn, op and on, and the
extracted latch decides in 21.9 ns at tt against 8.4 ns on its schematic, so the converter
keeps the schematic latch, and fails with the drawn one (see ``signoff/pending``).

.. image:: strongarm_layout.png
