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
the `.ci/run` of the commit fcd4229 on blocks and decks that have not changed since, and the
kickback row (b), from the same run, whose deck has since gained the timer's ports, held idle,
and integrates two periods in place of four to fit CI's time (0.00027 % at tt on the new deck).

| Row | Limit | tt | ss_hot | ss_cold | ff_cold | Bench | Source |
|---|---|---|---|---|---|---|---|
| Peak SNDR in 192 kHz, weighted combiner (dB) | at least 50 (56 stretch) | 59.13 | 56.53 | 57.02 | 62.09 | model | model |
| Same, plain combiner, printed beside (dB) | | 59.17 | 49.83 | 51.78 | 52.73 | model | model |
| DC code error under mismatch, worst of 30 samples (%FS) | at most 1.5 | 0.621 | | | | mismatch | model, offset and ratios from block runs at tt_mm |
| Averaged DC code, model against transistors (%FS) | at most 0.5 | 0.199 | 0.299 | 0.332 | 0.166 | dc | model and transistors |
| DC code error at half scale (%FS) | at most 1.5 | 0.256 | 0.422 | 0.389 | 0.124 | dc | transistors |
| Power, supply and DAC rails, logic not included (mW) | at most 3.0 at tt | 0.872 | 0.715 | 0.546 | 1.111 | dc | transistors |
| Margin from integrator 2's return after reset to the first averaged sample (samples) | at least 2 | 4.45 | 7.49 | 4.49 | 6.50 | dc | transistors |
| Integrator-1 amplifier UGB in its loop (MHz) (a) | at least 35 | 59.6 | 46.5 | 47.4 | 75.3 | integrator1_loop | transistors |
| Integrator-1 phase margin (deg) (a) | at least 50 | 76.3 | 80.3 | 80.8 | 73.0 | integrator1_loop | transistors |
| Amplifier 1 DC gain (dB) (a) | at least 60 | 78.7 | 77.4 | 77.5 | 79.5 | integrator1_loop | transistors |
| Input resistance, Rin with Rx (kOhm) (a) | at least 50 | 68.8 | 80.1 | 76.1 | 58.0 | integrator1_loop | transistors |
| Drawn integrator 1 alone, UGB (MHz) (a) | at least 35 | 60.0 | 53.6 | 86.1 | 62.9 | integrator1_alone | extracted integrator1 |
| Integrator-2 amplifier UGB in its loop (MHz) (a) | at least 35 | 61.8 | 47.0 | 44.8 | 82.6 | integrator2_loop | transistors |
| Integrator-2 phase margin (deg) (a) | at least 50 | 69.4 | 74.4 | 76.7 | 64.1 | integrator2_loop | transistors |
| Amplifier 2 DC gain (dB) (a) | at least 60 | 71.9 | 71.4 | 71.3 | 72.3 | integrator2_loop | transistors |
| Bias settling from a 1 us supply ramp (us) (a) | at most 5 | 0.88 | 1.08 | 1.12 | 1.00 | startup | schematic |
| Comparator, latch and buffer path at 1 mV (ns) (a) | at most 18 | 11.1 | 16.0 | 14.7 | 8.0 | quantizer_delay | schematic |
| Kickback charge that depends on the decision (% of a full-scale sample charge) (b) | at most 0.05 | 0.00028 | 0.00021 | 0.00031 | 0.00021 | kickback | transistors |
| Integrator-2 swing at -3 dBFS, 186 kHz, stretch (V) | at most 0.3 | 0.178 | 0.129 | 0.142 | 0.241 | swing | transistors |
| Replica charge time against its R C (%) | at most 3 | 1.95 | 1.75 | 1.99 | 1.50 | rc_timer | schematic |
| Crossing search against a known loop gain (% error) (a) | at most 0.1 | 0.0076 | | | | loop_crossing | none |
| Outputs unknown after reset in Icarus | 0 | 0 | | | | logic_reset | RTL |
| Failed checks of the logic testbench around the model | 0 | 0 of 41,427 | | | | logic_bench | RTL and model |
| Routing violations of the logic | 0 | 0 | | | | logic_flow | OpenROAD, sky130hd |
| Setup slack, slow and fast corners, 5 % derate (ns) | at least 0 | 0.643 (slow), 2.017 (fast) | | | | logic_flow | OpenROAD, sky130hd |
| Hold slack, slow and fast corners, 5 % derate (ns) | at least 0 | 0.344 (slow), 0.153 (fast) | | | | logic_flow | OpenROAD, sky130hd |

The power at the other corners and the input resistance are printed by the benches but judged
at tt only or not at all. The DC error is the worse of plus and minus half scale, from the
sinc2-weighted average of 64 codes after 16 settling samples, against the ideal transfer with
the nominal 1 kOhm source. Each whole-converter transient starts from a 1 us supply ramp with
every node at 0 V and releases reset at 1.8 us; the first valid code comes four samples after
release, since code_valid waits for the modulator to leave the overload it holds in reset, and
the weight word stays at its reset value (0.992) through both transients. At tt the two 16 us transients took 445.1 and 353.1 s of ngspice CPU time for 113,876 and 110,662 transient iterations and 28,392 and 27,765 time points, with other runs on the machine; the times follow the machine's load and the counts do not.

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
block runs of the model read C1 4.1 % above the drawn 3.224 pF at tt, so the model's a1 is about
4 % low and its timer's w, which follows the schematic replica, about 4 % below the ideal
1/a1 of the extracted netlist.

### Model

The model (`model/adc_model.sv`, top `model/model_top.sv`) integrates both RC integrators exactly
over steps of T/64 with one-pole amplifiers of the measured DC gain, loop bandwidth and offset,
the measured resistors and capacitors of both stages, the ladder taps and comparator trip points,
the DAC edges and driver resistances, the timer replica and an input-referred white noise sized
from `.noise`, around the product's logic compiled by Verilator. In the model bench runs above
it ran 52,117 to 57,053 valid codes a second on one thread with four such runs and a
transistor run on the machine (4,930,800 codes at ss_hot in 95 s of wall time), after 106 to
141 s of ngspice CPU time for the block runs of the corner.

The peak SNDR is the lowest over three tones (16.0, 47.9 and 63.8 kHz, on fixed bins) of the peak
over input level: a grid from -8 to 0 dBFS on records of 65536 codes with one noise seed, then
the mean of three seeds on records of 262144 codes at each combiner's best level, which must
agree within 0.5 dB (they spread over 0.02 to 0.29 dB). The plain figures combine the same runs'
codes with w = 1. Every peak lies at 0 dBFS except at ff_cold (weighted, 63.8 kHz, -0.5 dBFS)
and at ss_hot and ff_cold with the plain combiner (-1 dBFS). The weighted combiner gains 6.7 dB at
ss_hot, where the plain one misses the row, and 9.4 dB at ff_cold.

The timer counts N clock periods while the replica charges from t9 to t15 (bench rc_timer,
schematic), and the model's logic counts the same N on the block runs' time constant:

| Corner | N | w (logic) | 1/a1 from Rd1 and C1 of the block runs | w against it |
|---|---|---|---|---|
| tt | 50 | 0.9922 | 1.0122 | -2.0 % |
| ss_hot | 65 | 1.2891 | 1.3209 | -2.4 % |
| ss_cold | 62 | 1.2305 | 1.2568 | -2.1 % |
| ff_cold | 37 | 0.7344 | 0.7614 | -3.6 % |

The 1/a1 column takes a1 = 2T / ((Rd1 + Ron) C1) from R and C alone. The loop's real gain is
about 2 % lower again from the amplifier's finite bandwidth, which a1nom includes, and C1 of the
extracted netlist reads about 4 % high (`signoff/pending`), which the schematic replica does not
follow. Scaled to the drawn C1 and with the 2 % loss, these figures put w within 0 to 1.6 % of
the loop's 1/a1 at the four corners (an estimate from the table, not a run).

Under mismatch (bench mismatch, 30 samples at tt_mm, `--samples 30`): opamp1 offset sigma
0.80 mV (mean -0.10 mV, worst 2.14 mV in sample 3), Rin/Rd1 sigma 0.15 % and Roff1/Rd1 0.10 %,
comparator trip sigma 3.9 to 5.4 mV for the six latches. The model's DC error is at most
0.621 %FS (sample 3, mean 0.223 %FS), and the stage-1 static error from the current balance
alone at most 0.578 %FS. Each sample took 34 to 54 s of ngspice CPU time.

![SNDR against level](doc/sndr_level.png)

![Offset spread](doc/offsets.png)

`make sim` converts a -6 dBFS sine at 51.0 kHz (17 cycles in 2048 codes, the odd bin nearest
48 kHz) at tt through the whole converter on transistors (integrator1 extracted, the other
blocks schematic, the logic in d_cosim) and through the model with its own block runs at tt, both
from the 320th code on, after the timer's first run. The transistors give an SNDR of 51.0 dB
(7575.1 s of ngspice CPU time for 3,106,642 transient iterations and 755,861 time points, with
other runs on the machine) and the model 52.0 dB. The records hold 64 bins in 192 kHz, so both
figures are coarse. The whole converter's timer counted 49 (w = 0.9727) where the replica's own
bench and the model count 50 (w = 0.9922); the cause was not traced. The model half of that run
stopped on a renamed function and was run again on the saved transistor record
(`benches/sine.py --model-only`).

![Spectra at tt](doc/spectrum_tt.png)

The discrete-time choice of the loop gains is in `doc/coefficients.rst` and the proof of the
weighted combiner in `doc/combiner.rst` (design calculations on the ideal cascade, not sign-off
figures), the datasheet in `doc/datasheet.rst`, the block benches at the crossings of the
specification's ranges in `doc/crossings.rst`, the review findings and the runs that cover them
in `doc/design_review.rst`, the amplifier operating points in `doc/operating_point.rst`, and
each design failure met with its cause and fix in `doc/failures.rst`.

## Use

```
make sim     # Python packages into build/venv, netlists, layout, logic and model, then a -6 dBFS sine at 51 kHz through the whole converter and through the model at tt: codes and spectra in build/sim/
make test    # the same build, pytest, then signoff run on every configuration in signoff/
```

Both need only the tools of the design machine: ngspice 45 with XSPICE d_cosim, xschem, Magic,
Netgen, KLayout, Icarus Verilog 13, Verilator 5, Yosys, OpenROAD with OpenSTA and the
OpenROAD-flow-scripts under `$FLOW_HOME` (default /opt/orfs/flow), Python 3.11 with venv, the
SKY130 PDK under `$PDK_ROOT` (default /opt/pdk, with PDK defaulting to sky130A) and `signoff`.
The Python packages of `requirements.txt` are installed by make into `build/venv`. `.ci/run`
runs `make test`. `make sim` runs about two CPU-hours of ngspice.

Other targets: `make layout` draws integrator1 into `build/layout/`, `make layout-image`
renders `doc/integrator1_layout.png` from it, `make model` builds the model and the logic
testbench in Verilator, `make logic-bench` runs that testbench, `make rtl-test` the Icarus
testbench, `make logic-flow` the OpenROAD flow of the logic with its timing at both corners,
`make coefficients` and `make combiner` write `doc/coefficients.rst` and `doc/combiner.rst`
(design calculations on the discrete-time cascade), `make datasheet-plots` draws
`doc/sndr_level.png` and `doc/offsets.png` from the last `signoff run` of adc, and `make
crossings` runs the block benches at the crossings of the specification's ranges
(`doc/crossings.rst`).

## Sign-off

The project needs the sign-off command `signoff`, which is installed on the design machines and
in CI and is not part of this repository. Two configurations hold the specification:

| Configuration | Kind | Contents |
|---|---|---|
| `signoff/adc.toml` | models | every row of the converter: on transistors at the four corners of `signoff/adc.limits.toml`, on the model with its block runs at the same corners, and the logic's testbenches and flow |
| `signoff/integrator1.toml` | analog | the drawn first integrator alone: DRC (KLayout and Magic), LVS, extraction and the row of `signoff/integrator1.limits.toml` |

The `.limits.toml` files are committed copies of the locked limits. Only a run whose last line
is SIGNOFF PASS is signed off. A run that ends SIGNOFF OPEN has failed only on items listed in
`signoff/pending`, which CI prints, with the reason for each.

Planted faults, each a patch applied to a copy of the project:

| Patch | Slip | Caught by |
|---|---|---|
| `tests/faults/miller_cap_decimal.patch` | opamp's Miller capacitor ten times too small | pm_integrator2 |
| `tests/faults/cascode_source_swap.patch` | the drawing gives cascode M1C the source net of M2C | LVS of integrator1 |
| `tests/faults/timer_capacitor_bus.patch` | the replica capacitor entered as one plate, CT, for the bus CT[2:0] | sndr_peak (model) |
| `tests/faults/combiner_difference_sign.patch` | the combiner forms d as k2[n-1] - k2[n] | logic_bench |

## Contents

| Folder | Contents |
|---|---|
| xschem | leaf cells: opamp, opamp1, integrator1, integrator2, strongarm, ladder, dac_driver, bias, rc_timer, chopper |
| layout | Magic script of integrator1 and the KLayout renderer of its picture |
| spice | levels above the cells: quantizer, timer (replica, choppers and latches), modulator, converter (logic through d_cosim) |
| rtl | conversion logic with the timer control in SystemVerilog, its Icarus testbench and the d_cosim wrapper |
| model | real-number model of the modulator and its logic testbench (Verilator), their runner, the discrete-time cascade and the choice of a1, a2 and the combiner |
| benches | ngspice decks, the crossing search, the block runs of the model and the command benches |
| measure | sinc2-weighted average, FFT SNDR, block-parameter extraction, stage-1 static error, comparator trip points, datasheet plots |
| flow | the OpenROAD flow of the logic for sky130hd, its per-corner timing and its report |
| tests | pytest tests of the measurement, the benches and the model; cases written here in tests/cases; planted faults in tests/faults |
| signoff | sign-off configurations, locked limits, pending list |
| doc | datasheet, coefficients, combiner, crossings, design review, failure notes, operating points |
