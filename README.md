# Swing-suppression noise-shaping A/D converter, SKY130

A 2-bit, second-order, continuous-time noise-shaping A/D converter for the baseband receive
path of a digital cordless phone. It converts a 192 kHz channel at 6.144 MS/s (oversampling
ratio 16) from a 24.576 MHz clock, in SKY130 with 1.8 V devices, and aims at 50 dB peak SNDR at
the worst corner. Two first-order RC-integrator loops run in cascade. An analog adder at the
second integrator's virtual ground removes the input, so the signal passes through one
integrator and the quantization noise through two, and a digital combiner of the two 2-bit codes
gives Y = X + (1 - z^-1)^2 Q (after "1 V Power Supply, Low-Power Consumption A/D Conversion
Technique with Swing-Suppression Noise Shaping", Matsuya and Yamada, section III-B).

The combiner weights the second stage by w, an estimate of 1/a1, the reciprocal of the first
loop's gain: y[n] = k1[n-1] - w (k2[n] - k2[n-1]). With w = 1/a1 the first-order leak of a
first loop gain off its nominal cancels. w comes from a replica of the first integrator's time
constant (cell rc_timer), which no signal reaches: the logic counts clock periods while the
replica charges from one ladder tap to another, and w = N / (a1nom N0). The datasheet
(`doc/datasheet.rst`) gives the design, its ports and every figure with its source.

```
              +----------------+  v1   +------------+  k1
  vin --+---->|  integrator 1  |--+--->| quantizer 1|-------+
        |     | opamp1, Rin,   |  |    +------------+       |
        |     | Rd1, Roff1, C1 |  | Ra                      v
        |     +----------------+  |                 +--------------------+
        |            ^ DAC1       v                 |  conversion logic  |
        |  Rx +----------------+  v2   +------------+ |  sample divider,   |
        +---->|  integrator 2  |------>| quantizer 2|>|  decoder, PWM,     |--> code[12:0]
              | adder, C2      |       +------------+ |  timer, combiner   |
              +----------------+                  k2  +--------------------+
                 ^ DAC1 copy, DAC2                   ^    | pwm1, pwm1_n, pwm2
                 +-----------------------------------|----+
                                      +----------+   |
                                      | rc_timer |---+ low, high (clock, discharge back)
                                      +----------+
```

The first integrator is drawn in Magic (`layout/integrator1.tcl`) with its own low-offset
amplifier, opamp1, whose input pair is common-centroid. Every bench that holds integrator1
simulates its extracted netlist. The other blocks are xschem schematics with junction areas and
estimated wire loads. A real-number SystemVerilog model of the modulator (`model/adc_model.sv`)
runs the product's logic in Verilator and takes its parameters from block runs at the same
corner; it carries the records that are too long for transistors (peak SNDR, mismatch).

![Layout of integrator1](doc/integrator1_layout.png)

## Results

Each figure comes from one of three sources, named in the last column: transistors (every bench
that holds integrator1 simulates the netlist extracted from its layout, Magic, capacitance only,
and every other block its schematic), the schematic alone, or the real-number model, whose
parameters come from block runs made in the same bench at the same corner on the same netlists.
signoff's own table calls the transistor and model rows "met on the schematic", because the
other cells are schematics; the netlist each run simulated (`cells.spice` of the run) holds the
extracted integrator1.

The runs are `signoff sim signoff/adc.toml BENCH --corner C` on the sources of this commit
(logs under the run folder's `spec/BENCH/CORNER/`), except the rows marked (a), which come from
the `.ci/run` of the commit fcd4229 on blocks and decks that have not changed since but for the
dac_driver's pull-up (it sits at rest on the loop decks' ports, 300 in place of 140 Ohm beside
98 kOhm), the kickback row (b), from the same run, whose deck has since gained the timer's ports,
held idle, and integrates two periods in place of four to fit CI's time (0.00027 % at tt on the
new deck), and the mismatch row (c), run on the sources before the dac_driver's pull-up
was resized. The rows marked (d) come from `signoff sim` runs after the timer, the drawn
replica and its calibration (N0 = 52.71, A1 = 0.9685) landed, with the peak taken on records of
524,288 codes whose three seeds also draw the sine's phase and the start state; the rows marked
(e) from the bench mismatch (30 samples) of the clean-clone `.ci/run` of commit 17e4398, on
the present block decks. The logic rows
come from runs on the logic before N0 moved from 50.05 to 52.71, which changes one constant;
the clean-clone `.ci/run` of commit 2f2f3a3 then gave setup slack 0.674 and 2.031 ns and hold
slack 0.351 and 0.155 ns. The rows marked (f) come from that CI run.

| Row | Limit | tt | ss_hot | ss_cold | ff_cold | Bench | Source |
|---|---|---|---|---|---|---|---|
| Peak SNDR in 192 kHz, weighted combiner (dB) (d) | at least 50 (56 stretch) | 58.89 | 56.60 | 57.13 | 62.95 | model | model |
| Weight against w_ref of the running first loop (%) (d) | within 1 | -0.22 | +0.34 | -0.21 | -0.27 | model | model |
| Same, plain combiner, printed beside (dB) (d) | | 59.02 | 49.53 | 51.38 | 52.25 | model | model |
| DC code error under mismatch, worst of 30 samples (%FS) (e) | at most 1.5 | 0.488 | | | | mismatch | model, offset and ratios from block runs at tt_mm |
| SNDR under mismatch at 63.8 kHz, 0 dBFS, worst of 30 samples (dB) (e) | at least 57 | 58.22 | | | | mismatch | model, block runs at tt_mm |
| Weight against the sample's own w_ref under mismatch, worst of 30 samples (%) (e) | within 1 | -1.16, missed (29 of 30 hold) | | | | mismatch | model, block runs at tt_mm |
| Averaged DC code, model against transistors (%FS) (f) | at most 0.5 | 0.034 | 0.034 | 0.033 | 0.034 | dc | model and transistors |
| DC code error at half scale (%FS) (f) | at most 1.5 | 0.156 | 0.156 | 0.257 | 0.122 | dc | transistors |
| Power, supply and DAC rails, each rail's magnitude, logic not included (mW) (f) | at most 3.0 at tt | 0.898 | 0.738 | 0.569 | 1.140 | dc | transistors |
| Margin from integrator 2's return after reset to the first averaged sample (samples) (f) | at least 2 | 4.49 | 8.44 | 4.49 | 6.50 | dc | transistors |
| Integrator-1 amplifier UGB in its loop (MHz) (a) | at least 35 | 59.6 | 46.5 | 47.4 | 75.3 | integrator1_loop | transistors |
| Integrator-1 phase margin (deg) (a) | at least 50 | 76.3 | 80.3 | 80.8 | 73.0 | integrator1_loop | transistors |
| Amplifier 1 DC gain (dB) (a) | at least 60 | 78.7 | 77.4 | 77.5 | 79.5 | integrator1_loop | transistors |
| Input resistance, Rin with Rx (kOhm) (a) | at least 50 | 68.8 | 80.1 | 76.1 | 58.0 | integrator1_loop | transistors |
| Drawn integrator 1 alone on a fixed 10 uA bias, UGB (MHz) (a) | at least 35 | 60.0 | 53.6 | 86.1 | 62.9 | integrator1_alone of `signoff/integrator1.toml` | extracted integrator1 |
| Integrator-2 amplifier UGB in its loop (MHz) (a) | at least 35 | 61.8 | 47.0 | 44.8 | 82.6 | integrator2_loop | transistors |
| Integrator-2 phase margin (deg) (a) | at least 50 | 69.4 | 74.4 | 76.7 | 64.1 | integrator2_loop | transistors |
| Amplifier 2 DC gain (dB) (a) | at least 60 | 71.9 | 71.4 | 71.3 | 72.3 | integrator2_loop | transistors |
| Bias settling from a 1 us supply ramp (us) (a) | at most 5 | 0.88 | 1.08 | 1.12 | 1.00 | startup | schematic |
| Comparator, latch and buffer path at 1 mV (ns) (a) | at most 18 | 11.1 | 16.0 | 14.7 | 8.0 | quantizer_delay | schematic |
| Kickback charge that depends on the decision (% of a full-scale sample charge) (b) | at most 0.05 | 0.00028 | 0.00021 | 0.00031 | 0.00021 | kickback | transistors |
| Integrator-2 swing at -3 dBFS, 186 kHz, stretch (V) | at most 0.3 | 0.184 | 0.146 | 0.132 | 0.230 | swing | transistors |
| Replica charge time against its R C, drawn replica (%) (d) | at most 3 | 0.92 | 0.99 | 0.75 | 0.81 | rc_timer | extracted rc_timer, logic in d_cosim |
| Crossing search against a known loop gain (% error) (a) | at most 0.1 | 0.0076 | | | | loop_crossing | none |
| Outputs unknown after reset in Icarus | 0 | 0 | | | | logic_reset | RTL |
| Failed checks of the logic testbench around the model | 0 | 0 of 140,751 | | | | logic_bench | RTL and model |
| Routing violations of the logic | 0 | 0 | | | | logic_flow | OpenROAD, sky130hd |
| Setup slack, slow and fast corners, 5 % derate (ns) | at least 0 | 0.657 (slow), 2.031 (fast) | | | | logic_flow | OpenROAD, sky130hd |
| Hold slack, slow and fast corners, 5 % derate (ns) | at least 0 | 0.391 (slow), 0.177 (fast) | | | | logic_flow | OpenROAD, sky130hd |

The power at the other corners is printed by the bench but judged at tt only. The drawn
integrator alone runs on a fixed 10 uA bias, where the bias cell gives 7.6 uA at ss_cold; its
loop gain falls only about 8 dB a decade near the crossing, so it reads 86.1 MHz there, and
48.9 MHz on 7.6 uA, as the 47.4 MHz of the loop bench. The DC error is the worse of plus and minus half scale, from the
sinc2-weighted average of 64 codes after 16 settling samples, against the ideal transfer with
the nominal 1 kOhm source (datasheet, after the Ports table). Each whole-converter transient starts from a 1 us supply ramp with
every node at 0 V and releases reset at 1.8 us; the first valid code comes four samples after
release, since code_valid waits for the modulator to leave the overload it holds in reset, and
the weight word stays at its reset value (0.992) through both transients. The model's averages differ from the transistors' by 0.00094 codes, a step of w in one code at an end of the sinc2 window (weight 1/1056), or not at all (ff_cold): the two records run different idle patterns, and the average resolves no finer. At tt the two 16 us transients took 250.2 and 247.8 s of ngspice CPU time for 111,697 and 109,138 transient iterations and 27,679 and 27,257 time points, with other runs on the machine; the times follow the machine's load and the counts do not.

The drawn first integrator against its schematic (loop rows of `integrator1_loop`; the
schematic figures from `signoff sim signoff/adc.toml integrator1_loop --corner C --schematic`,
the extracted ones from the CI run of fcd4229):

| Corner | UGB (MHz) schematic / extracted | Phase margin (deg) schematic / extracted | DC gain (dB) schematic / extracted |
|---|---|---|---|
| tt | 65.0 / 59.6 | 78.9 / 76.3 | 78.7 / 78.7 |
| ss_hot | 51.0 / 46.5 | 82.6 / 80.3 | 77.4 / 77.4 |
| ss_cold | 52.2 / 47.4 | 83.8 / 80.8 | 77.5 / 77.5 |
| ff_cold | 81.8 / 75.3 | 75.8 / 73.0 | 79.5 / 79.5 |

The extraction keeps a metal4-to-metal3 overlap capacitance on top of each MIM device, so C1 and
the Miller capacitor read about 4.5 % high in the extracted runs (see `signoff/pending`). The
block runs of the model read C1 4.3 % above the drawn 3.224 pF at tt, so the model's a1 is about
4 % low and its timer's w, which follows the schematic replica, about 4 % below the ideal
1/a1 of the extracted netlist.

### Drawn StrongARM latch

The latch is drawn in Magic too (`layout/strongarm.tcl`, 107.7 x 26.2 um,
`doc/strongarm_layout.png`) and passes DRC and LVS in `signoff/strongarm.toml`, but the drawn
cell is too slow, so the converter's benches keep simulating its schematic. The drawn latch
must not be used in the converter. There it decides after the logic reads the quantizers, and
in the replica timer it decides periods late or, at ss_cold, not at all, so w is wrong and the
converter fails its peak SNDR row. Its channel wiring
adds 12 to 18 fF on dp, dn, op and on. The figures below come from `signoff sim` runs of this
commit's layout with the cell's layout key set in `signoff/adc.toml` for the run (not
committed), against the schematic figures of the table above:

| Corner | Block alone, 1 mV (ns) schematic / extracted | quantizer_settle (ns) schematic / extracted | kickback_code (%) schematic / extracted |
|---|---|---|---|
| tt | 8.41 / 21.92 | 11.1 / 30.3 | 0.00028 / 0.00030 |
| ss_hot | 12.59 / 31.50 | 16.0 / 42.2 | 0.00021 / 0.00040 |
| ss_cold | 10.88 / 27.64 | 14.7 / 39.8 | 0.00031 / 0.00063 |
| ff_cold | 5.89 / 15.59 | 8.0 / 22.3 | 0.00021 / 0.00035 |

The extracted quantizer misses its 18 ns row at every corner (`signoff/pending`). The block row
comes from `benches/strongarm_alone.sp` (one latch on a 12 kOhm tap with its 5.5 pF plate and a
300 Ohm, 0.5 pF input, its clock through buf_4 with five more latches, q into buf_2). With
extracted latches in every quantizer and timer, `dc` at tt gave an error of 0.256 %FS, a model
error of 0.430 %FS (0.199 with the schematic latch, because the model's trip points come from
block runs of the slower latch) and 0.891 mW. Its two transients took 225.9 and 227.3 s of CPU
time for 110,420 and 107,400 iterations and 28,294 and 27,447 time points, about the counts of
the schematic runs, so the extracted latches do not lengthen the simulation.

### Model

The model (`model/adc_model.sv`, top `model/model_top.sv`) integrates both RC integrators exactly
over steps of T/64 with one-pole amplifiers of the measured DC gain, loop bandwidth and offset,
the measured resistors and capacitors of both stages, the ladder taps and comparator trip points,
each DAC direction's delay and edge and the driver resistances, the timer replica and an input-referred white noise sized
from `.noise`, around the product's logic compiled by Verilator. In the model bench runs above
it ran 62,695 to 65,631 valid codes a second on one thread with four such runs on the machine,
after 383 to 445 s of ngspice CPU time for the block runs of the corner (the timer's own run
with the logic in d_cosim takes most of it).

The peak SNDR is the lowest over three tones (16.0, 47.9 and 63.8 kHz, on fixed bins) of the peak
over input level: a grid from -8 to 0 dBFS on records of 65536 codes with one seed, then the
mean of three seeds on records of 524,288 codes at each combiner's best level, which must agree
within 0.5 dB. Each seed draws the noise, the sine's phase and both integrators' start state.
The grid goes on to +3 dBFS for the curve below, and the row's peak is taken up to 0 dBFS. The
plain figures combine the same runs' codes with w = 1.

The replica timer (cell rc_timer, drawn, with its latches and choppers in `spice/timer.spice`)
runs once every 256 clock periods. The logic releases the replica, switches its 33-unit dither
string in for k = 0 to 7 periods, so that the t9 crossing steps through eight phases about T/8
apart, chops both latches' inputs on alternate runs, and counts the periods from the t9 latch
to the t15 latch. The sum of 32 runs loads w = S / (A1 N0 32) with 12 fractional bits, first
about 2060 samples after reset, and later averages move w by at most one step of 1/4096. A1 =
0.9685 and N0 = 52.71 are set at tt, where the model's reference weight is 1.0330 and the drawn
replica counts 52.71 periods. w_ref is the weight that cancels the first-order leak of e1 in the
same record, from the in-band cross-spectra of k1 and of the stage-2 difference with e1
(`measure/weight.py`):

| Corner | Replica periods | w (logic) | w_ref | Error |
|---|---|---|---|---|
| tt | 52.71 | 1.0322 | 1.0345 | -0.22 % |
| ss_hot | 68.57 | 1.3428 | 1.3383 | +0.34 % |
| ss_cold | 64.94 | 1.2720 | 1.2746 | -0.21 % |
| ff_cold | 39.54 | 0.7739 | 0.7760 | -0.27 % |

Under mismatch (bench mismatch, 30 samples at tt_mm, `--samples 30`), each sample's block runs
give its stage-1 offset and ratios, its six quantizer latches' and two timer latches' trips,
and its replica ratio (the replica alone with the kit's mismatch on and off, within 0.17 % of
nominal). The model's DC error is at most 0.488 %FS (sample 21), the SNDR at 63.8 kHz and
0 dBFS at least 58.22 dB (sample 7), and w against the sample's own w_ref spreads 0.42 % sigma,
with 1 of 30 samples outside 1 % (-1.16 % in sample 10, `signoff/pending`). In the first recorded
attempt sample 11 read +1.96 % from a false ugb1 of 814 MHz, a stage-1 loop gain solved with
rounding noise above 50 MHz, which the loop decks now avoid and the block runs refuse; it reads
+0.22 %.

![SNDR against level](doc/sndr_level.png)

![Offset spread](doc/offsets.png)

An earlier `make sim` (now `make sim-transistors`) converted a -6 dBFS sine at 51.0 kHz (17 cycles in 2048 codes, the odd bin nearest
48 kHz) at tt through the whole converter on transistors (integrator1 extracted, the other
blocks schematic, the logic in d_cosim) and through the model with its own block runs at tt, both
from the 320th code on, after the timer's first run. The transistors give an SNDR of 51.0 dB
(7575.1 s of ngspice CPU time for 3,106,642 transient iterations and 755,861 time points, with
other runs on the machine) and the model 52.0 dB. The records hold 64 bins in 192 kHz, so both
figures are coarse. The whole converter's timer counted 49 (w = 0.9727) where the replica's own
bench and the model count 50 (w = 0.9922); the cause was not traced. The model half of that run
stopped on a renamed function and was run again on the saved transistor record
(`benches/sine.py --model-only`). That run predates the averaged timer, whose first
average loads w near the 2060th code, so the transistor sine now starts its record at the
2200th code and costs about twice the CPU time. It also predates the present DAC driver, whose earlier unequal
delays gave the model an H2 of -69 dBc at -6 dBFS (datasheet, Model against transistors).

![Spectra at tt](doc/spectrum_tt.png)

The discrete-time choice of the loop gains is in `doc/coefficients.rst` and the proof of the
weighted combiner in `doc/combiner.rst` (design calculations on the ideal cascade, not sign-off
figures), the datasheet in `doc/datasheet.rst`, the block benches at the crossings of the
specification's ranges in `doc/crossings.rst`, the review findings and the runs that cover them
in `doc/design_review.rst`, the amplifier operating points in `doc/operating_point.rst`, and
each design failure met with its cause and fix in `doc/failures.rst`.

### Fourth-order mode (adc4)

adc4 (`spice/adc4.spice`) holds the modulator of adc unchanged as pair A and cascades a second
swing-suppression pair on it, pair B: integrators 3 and 4 (`xschem/integrator3.sch`,
`xschem/integrator4.sch`, on the lower-power amplifier opamp_b), quantizers 3 and 4 on quantizer
2's taps, four more DAC drivers and a bias cell with a power-down input, bias_b, which also
parks pair B (`spice/modulator4.spice`). Integrator 3 takes quantizer 2's error from v2 and a
complementary DAC2 copy, with feed-forwards from v1, the DAC1 copy and vin that remove what
else the mean of v2 holds; integrator 4 does the same for integrator 3. The logic
(`rtl/adc4_logic.sv`, `doc/adc4_logic.rst`) runs pair A exactly as adc does and adds pair B's
loops and the order-4 combiner in fixed point, whose design calculation is
`doc/fourth_order.rst` (`make fourth-order`, on the period map with ideal amplifiers). order4
selects the mode.

| Mode | Top level | Order | Peak SNDR, worst corner | Power at tt | Ports beyond adc's |
|---|---|---|---|---|---|
| adc | `spice/adc.spice` | 2 | 56.60 dB at ss_hot (model, row sndr_peak) | 0.898 mW (transistors, bench dc) | none |
| adc4, order4 = 0 | `spice/adc4.spice` | 2, pair B parked | not run; the logic's order-2 code is adc's bit for bit, and pair B's resistors load vin, v1 and v2 | 0.892 mW (transistors, bench dc4); pair B 2.71 uA parked (schematic, bench pair_b_off) | order4 in, ready out, code widened to 20 bits |
| adc4, order4 = 1 | `spice/adc4.spice` | 4 | 73.33 dB at ss_hot (model, row sndr4_peak) | 1.218 mW, pair B 0.321 mW (transistors, bench dc4) | as above |

In both orders weight_ready (port ready) rises when the timer's first average has loaded w,
8191 clock periods (about 333 us) after reset release; the codes before it carry the reset
weight, 23 to 33 % off at the R C extremes.

The rows of `signoff/adc4.toml`, none of them locked, come from `signoff sim
signoff/adc4.toml BENCH --corner C` on the sources of this commit. The model rows run the
model with pair B around adc4's logic on block runs of both pairs at the same corner; the
transistor rows simulate every block as its schematic except integrator1, extracted, with the
logic in d_cosim. The transistor rows of adc4 are run at tt only so far (`signoff/pending`).

| Row | Limit | tt | ss_hot | ss_cold | ff_cold | Bench | Source |
|---|---|---|---|---|---|---|---|
| Peak SNDR in 192 kHz, order 4, lowest of three tones (dB) | at least 72 (76 stretch at tt) | 78.66 | 73.33 | 74.09 | 75.86 | model4 | model |
| Averaged DC code error at plus and minus half scale, order 4 (%FS) | at most 1.5 | 0.156 | | | | dc4 | transistors |
| Margin from pair B's return after reset to the first averaged sample (samples) | at least 2 | 9.44 | | | | dc4 | transistors |
| Averaged DC code, model against transistors, order 4 (%FS) | at most 0.5 | 0.040 | | | | dc4 | model and transistors |
| Pair B's power in the running converter, order 4 less order 2 (mW) | at most 0.35 | 0.321 | | | | dc4 | transistors |
| First valid code after order 4 rises again (samples) | at most 32 | 7.82 | | | | dc4 | transistors |
| Largest code excursion from the ideal DC code, order 4 and after the mode change (codes) | at most 8 | 5.40 | | | | dc4 | transistors |
| Integrator-3 swing at -3 dBFS, 186 kHz, order 4 (V) | at most 0.3 | 0.160 | | | | swing4 | transistors |
| Integrator-4 swing at -3 dBFS, 186 kHz, order 4 (V) | at most 0.3 | 0.136 | | | | swing4 | transistors |
| Integrator-3 amplifier UGB in its loop (MHz) | at least 45 | 64.4 | 53.3 | 52.7 | 79.5 | integrator3_loop | schematic |
| Integrator-3 phase margin (deg) | at least 50 | 59.7 | 57.6 | 72.7 | 59.8 | integrator3_loop | schematic |
| Amplifier 3 DC gain (dB) | at least 60 | 67.7 | 67.4 | 67.2 | 67.8 | integrator3_loop | schematic |
| Integrator-4 amplifier UGB in its loop (MHz) | at least 35 | 55.1 | 45.4 | 40.8 | 69.2 | integrator4_loop | schematic |
| Integrator-4 phase margin (deg) | at least 50 | 69.6 | 68.7 | 87.7 | 67.8 | integrator4_loop | schematic |
| Amplifier 4 DC gain (dB) | at least 60 | 69.7 | 69.4 | 69.3 | 69.8 | integrator4_loop | schematic |
| Pair B's current powered down, from power-up and after running (uA) | at most 10 | 2.71 | 2.16 | 2.24 | 3.54 | pair_b_off | schematic |
| Pair B's power with its integrators parked at vcm (mW) | at most 0.35 at tt | 0.343 | 0.267 | 0.223 | 0.458 | pair_b_off | schematic |
| Failed checks and unknown outputs of adc4's logic testbench | 0 | 0 of 356,654, 0 | | | | logic4_test | RTL |

The two dc4 records at tt (plus half scale with order 4 falling after the averaged codes and
rising again 20 samples later, and minus half scale) took 1275 and 875 s of ngspice CPU time
for 302,253 and 201,427 transient iterations and 68,518 and 45,924 time points, for 30.8 and
21.4 us; a 16 us second-order record takes about 250 s. In order 2 after the mode change the
converter drew 0.892 mW, and 1.218 mW in order 4. After reset, pair B stays outside
vcm +/- 0.3 V until 6.2 us (38 samples) after release, while pair A leaves the overload that
it holds in reset, and code_valid rises 33.8 samples after release; the averaged window
opens 9.4 samples after pair B's return. After the mode change back to order 4,
pair B is in range 0.2 us after its power-up and the first valid code comes 7.8 samples after
order 4 rises. The model's peak lies at 0 dBFS for every tone at tt, ss_hot and ss_cold and
at -4 to 0 dBFS at ff_cold, where pair B's swing is largest; its three seeds at each peak agree
within 0.37 dB. The model with pair B ran about 7,100 valid codes a second on one thread, with
four such runs and a transistor record on the machine, after 416 to 454 s of ngspice CPU time
for the block runs of both pairs. The swing run took 603 s of ngspice CPU time for 16.1 us.

The design calculation of `doc/fourth_order.rst` (period map with ideal amplifiers, not a
sign-off figure) gives a peak SQNR of 85.0, 80.1, 81.4 and 86.7 dB at tt, ss_hot, ss_cold and
ff_cold with w exact, and 78.5, 76.6, 77.2 and 78.5 dB with 30 uV rms of input noise in the
band. Its review cases, the e1 and e2 leaks at the R C extremes and the mode change are tabled
there.

## Use

```
make sim     # Python packages into build/venv, netlists, layouts, logic and model, then the block runs at tt and a -6 dBFS sine at 48.8 kHz through the model (53.2 dB): codes and spectrum in build/sim/
make test    # the same build, pytest, then signoff run on every configuration in signoff/
```

On an 8-core design machine `make sim` took 8 minutes 41 s of wall time once built, with a
whole CI run beside it, most of it the block runs (the timer's with the logic in d_cosim), and
`make test` about 40 minutes before adc4 was added. With adc4 the clean-clone `.ci/run` of
commit 17e4398 took 69 minutes and failed on time-outs of adc's dc and model benches. With
the benches' limits raised, the clean-clone run of commit fb20460 passed in 75 minutes, and
that of 9f20e3f failed again in 76 minutes because each dc record still stopped at its own
20-minute limit (`doc/failures.rst`), now 50 minutes. Neither needs more than about 2 GB of
memory (each ngspice run holds 150 to 600 MB, and make test runs up to eight at once), and
build/ grows to about 1 GB, of which the Python packages take 220 MB. The transistor sines are
targets of their own: `make sim-transistors` converts the same kind of sine through the whole
converter on transistors and through the model (about two CPU-hours), and `make sim-second` a
-2 dBFS sine near 21 kHz, whose harmonics up to the ninth lie in the band.

Both commands need only the tools of the design machine: ngspice 45 with XSPICE d_cosim, xschem
3.4, Magic 8.3, Netgen 1.5, KLayout 0.30, Icarus Verilog 13, Verilator 5.046 or later (5.032
rejects the model's --sched-zero-delay, and make says so), Yosys 0.69, OpenROAD with OpenSTA and
the OpenROAD-flow-scripts under `$FLOW_HOME` (default /opt/orfs/flow), Python 3.11 with venv, the
SKY130 PDK under `$PDK_ROOT/$PDK` (defaults /opt/pdk and sky130A; make stops at once with the path
it looked for when the kit is not there) and `signoff`. The Python packages of
`requirements.txt` are installed by make into `build/venv`; `make layout-image` needs a Python
with KLayout's module, found from `$PYTHON_EXE` or /opt/eda/bin/python. `.ci/run` runs
`make test`.

Other targets: `make layout` draws integrator1, strongarm and rc_timer into `build/layout/`,
`make layout-image` renders their pictures in `doc/`, `make model` builds the model and the
logic testbench in Verilator, `make logic-bench` runs that testbench, `make rtl-test` the Icarus
testbench, `make rtl4-test` the Icarus testbench of adc4's logic (`doc/adc4_logic.rst`), `make logic-cosim` the logic through d_cosim in ngspice against its expected edges
and codes, `make logic-flow` the OpenROAD flow of the logic with its timing at both corners,
`make coefficients` and `make combiner` write `doc/coefficients.rst` and `doc/combiner.rst`
(design calculations on the discrete-time cascade), `make datasheet-plots` draws
`doc/sndr_level.png` and `doc/offsets.png` from the folders of a whole `signoff run
signoff/adc.toml`, which must be run first, and `make crossings` runs the block benches at the
crossings of the specification's ranges (`doc/crossings.rst`).

## Sign-off

The project needs the sign-off command `signoff`, which is installed on the design machines and
in CI and is not part of this repository. Five configurations are signed off, the first four
holding the specification and the last the fourth-order mode:

| Configuration | Kind | Contents |
|---|---|---|
| `signoff/adc.toml` | models | every row of the converter: on transistors at the four corners of `signoff/adc.limits.toml`, on the model with its block runs at the same corners, and the logic's testbenches and flow |
| `signoff/integrator1.toml` | analog | the drawn first integrator alone: DRC (KLayout and Magic), LVS, extraction and the row of `signoff/integrator1.limits.toml` |
| `signoff/strongarm.toml` | analog | the drawn StrongARM latch alone: DRC, LVS, extraction and its own row (decision at 1 mV through the code buffer, `benches/strongarm_alone.sp`) at the four corners of the lock |
| `signoff/rc_timer.toml` | analog | the drawn replica timer alone: DRC, LVS, extraction and its own row (charge time against its R C, `benches/rc_timer_alone.sp`) at the four corners of the lock |
| `signoff/adc4.toml` | models | the fourth-order mode's own rows (none of them locked): the model over level and tone at the four corners, pair B's loops and parked current at the four corners, DC, power, the mode change and the swing of pair B on transistors at tt, and the Icarus testbench of its logic |

The `.limits.toml` files are committed copies of the locked limits. Only a run whose last line
is SIGNOFF PASS is signed off. A run that ends SIGNOFF OPEN has failed only on items listed in
`signoff/pending`, which CI prints, with the reason for each.

Planted faults, each a patch applied to a copy of the project:

| Patch | Slip | Caught by |
|---|---|---|
| `tests/faults/miller_cap_decimal.patch` | opamp's Miller capacitor ten times too small | pm_integrator2 |
| `tests/faults/cascode_source_swap.patch` | the drawing gives cascode M1C the source net of M2C | LVS of integrator1 |
| `tests/faults/latch_gate_swap.patch` | the drawing gives the cross-coupled nfets M3 and M4 their own drains as gates | LVS of strongarm |
| `tests/faults/timer_capacitor_bus.patch` | the replica capacitor entered as one plate, CT, for the bus CT[2:0] | sndr_peak (model) |
| `tests/faults/combiner_difference_sign.patch` | the combiner forms d as k2[n-1] - k2[n] | logic_bench |

## Contents

| Folder | Contents |
|---|---|
| xschem | leaf cells: opamp, opamp1, opamp_b, integrator1 to integrator4, strongarm, ladder, dac_driver, bias, bias_b, rc_timer, chopper |
| layout | Magic scripts of integrator1 and strongarm, the device rows and wiring procedures they share (`draw.tcl`), and the KLayout renderer of their pictures |
| spice | levels above the cells: quantizer, timer, modulator, converter adc (logic through d_cosim), modulator4 and adc4 |
| rtl | conversion logic of adc and adc4 in SystemVerilog from shared modules (pair A's loops, timer control, combiners), their Icarus testbenches and d_cosim wrappers |
| model | real-number model of both pairs and its logic testbench (Verilator), their runner, the discrete-time cascade and the choice of a1, a2 and the combiner, the fourth-order proof on the period map and the order-4 combiner's bit-true reference |
| benches | ngspice decks, the crossing search, the block runs of the model with their decks in benches/blocks, and the command benches |
| measure | sinc2-weighted average, FFT SNDR, block-parameter extraction, stage-1 static error, comparator trip points, datasheet plots |
| flow | the OpenROAD flow of the logic for sky130hd, its per-corner timing and its report |
| tests | pytest tests of the measurement, the benches and the model; cases written here in tests/cases; planted faults in tests/faults |
| signoff | sign-off configurations, locked limits, pending list |
| doc | datasheet, coefficients, combiner, crossings, design review, failure notes, operating points |
