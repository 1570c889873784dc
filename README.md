# Swing-suppression noise-shaping A/D converter, SKY130

A 2-bit, second-order, continuous-time noise-shaping A/D converter for the baseband receive
path of a digital cordless phone. It converts a 192 kHz channel at 6.144 MS/s (oversampling
ratio 16) from a 24.576 MHz clock, in SKY130 with 1.8 V devices, and aims at 50 dB peak SNDR at
the worst corner. Two first-order RC-integrator loops run in cascade. An analog adder at the
second integrator's virtual ground removes the input, so the signal passes through one
integrator and the quantization noise through two, and a digital combiner of the two 2-bit codes
gives Y = X + (1 - z^-1)^2 Q (after "1 V Power Supply, Low-Power Consumption A/D Conversion
Technique with Swing-Suppression Noise Shaping", Matsuya and Yamada, section III-B).

```
              +----------------+  v1   +------------+  k1
  vin --+---->|  integrator 1  |--+--->| quantizer 1|-------+
        |     | opamp1, Rin,   |  |    +------------+       |
        |     | Rd1, Roff1, C1 |  | Ra                      v
        |     +----------------+  |                 +--------------------+
        |            ^ DAC1       v                 |  conversion logic  |
        |  Rx +----------------+  v2   +------------+ |  sample divider,   |
        +---->|  integrator 2  |------>| quantizer 2|>|  decoder, PWM,     |--> code[4:0]
              | adder, C2      |       +------------+ |  combiner          |
              +----------------+                  k2  +--------------------+
                 ^ DAC1 copy, DAC2                         | pwm1, pwm1_n, pwm2
                 +-----------------------------------------+
```

The first integrator is drawn in Magic (`layout/integrator1.tcl`) with its own low-offset
amplifier, opamp1, whose input pair is common-centroid. Every bench that holds integrator1
simulates its extracted netlist. The other blocks are xschem schematics with junction areas and
estimated wire loads.

![Layout of integrator1](doc/integrator1_layout.png)

## Results

Figures from one run of `.ci/run` on a clean clone of the commit fcd4229 (`signoff run` on both
configurations, reports in `build/signoff/NAME/spec/values.csv` and each bench's log under
`build/signoff/adc/spec/BENCH/CORNER/`). Every bench that holds integrator1 simulates its
extracted layout (Magic, capacitance only), and every other block its schematic. signoff's own
table calls such rows "met on the schematic", because the other cells are schematics; the
netlist it simulated (`cells.spice` of each run) holds the extracted integrator1. No figure comes
from the model, which is not built yet.

| Row | Limit | tt | ss_hot | ss_cold | ff_cold | Bench | Netlist |
|---|---|---|---|---|---|---|---|
| DC code error at half scale (%FS) | at most 1.5 | 0.256 | 0.422 | 0.389 | 0.124 | dc | integrator1 extracted |
| Power, supply and DAC rails, logic not included (mW) | at most 3.0 at tt | 0.872 | 0.714 | 0.545 | 1.111 | dc | integrator1 extracted |
| Integrator-1 amplifier UGB in its loop (MHz) | at least 35 | 59.6 | 46.5 | 47.4 | 75.3 | integrator1_loop | extracted |
| Integrator-1 phase margin (deg) | at least 50 | 76.3 | 80.3 | 80.8 | 73.0 | integrator1_loop | extracted |
| Amplifier 1 DC gain (dB) | at least 60 | 78.7 | 77.4 | 77.5 | 79.5 | integrator1_loop | extracted |
| Input resistance, Rin with Rx (kOhm) | at least 50 | 68.8 | 80.1 | 76.1 | 58.0 | integrator1_loop | extracted |
| Drawn integrator 1 alone, UGB (MHz) | at least 35 | 60.0 | 53.6 | 86.1 | 62.9 | integrator1_alone | extracted |
| Integrator-2 amplifier UGB in its loop (MHz) | at least 35 | 61.8 | 47.0 | 44.8 | 82.6 | integrator2_loop | integrator2 schematic, integrator1 extracted |
| Integrator-2 phase margin (deg) | at least 50 | 69.4 | 74.4 | 76.7 | 64.1 | integrator2_loop | integrator2 schematic, integrator1 extracted |
| Amplifier 2 DC gain (dB) | at least 60 | 71.9 | 71.4 | 71.3 | 72.3 | integrator2_loop | integrator2 schematic, integrator1 extracted |
| Bias settling from a 1 us supply ramp (us) | at most 5 | 0.88 | 1.08 | 1.12 | 1.00 | startup | schematic |
| Comparator, latch and buffer path at 1 mV (ns) | at most 18 | 11.1 | 16.0 | 14.7 | 8.0 | quantizer_delay | schematic |
| Kickback charge that depends on the decision (% of a full-scale sample charge) | at most 0.05 | 0.00028 | 0.00021 | 0.00031 | 0.00021 | kickback | integrator1 extracted |
| Margin from integrator 2's return after reset to the first averaged sample (samples) | at least 2 | 4.45 | 7.49 | 4.49 | 6.50 | dc | integrator1 extracted |
| Integrator-2 swing at -3 dBFS, 186 kHz, stretch (V) | at most 0.3 | 0.178 | 0.129 | 0.142 | 0.251 | swing | integrator1 extracted |
| Crossing search against a known loop gain (% error) | at most 0.1 | 0.0076 | | | | loop_crossing | none |
| Outputs unknown after reset in Icarus | 0 | 0 | | | | logic_reset | RTL |
| Peak SNDR in 192 kHz (dB) | at least 50 | not measured, the model is not built | | | | | |
| DC code error under mismatch (%FS) | at most 1.5 | not measured, the model is not built | | | | | |

The power at the other corners and the input resistance are printed by the benches but judged
at tt only or not at all; they come from the same run's logs. The DC error is the worse of plus
and minus half scale, from the sinc2-weighted average of 64 codes after 16 settling samples,
against the ideal transfer with the nominal 1 kOhm source. Each whole-converter transient
starts from a 1 us supply ramp with every node at 0 V and releases reset at 1.8 us; the first
valid code comes four samples after release, since code_valid waits for the modulator to leave the overload it holds in reset. In that CI run, with the corners
side by side on eight cores, each 16 us transient took 170 to 221 s of ngspice CPU time for
about 108,000 to 117,000 transient iterations and 26,000 to 29,000 time points (at tt 201.5 s,
113,908 iterations and 28,363 time points at plus half scale). The times follow the machine's
load and the counts do not.

The drawn first integrator against its schematic (loop rows of `integrator1_loop`; the
schematic figures from `signoff sim signoff/adc.toml integrator1_loop --corner C --schematic`
on the same sources, the extracted ones from the CI run above):

| Corner | UGB (MHz) schematic / extracted | Phase margin (deg) schematic / extracted | DC gain (dB) schematic / extracted |
|---|---|---|---|
| tt | 65.0 / 59.6 | 78.9 / 76.3 | 78.7 / 78.7 |
| ss_hot | 51.0 / 46.5 | 82.6 / 80.3 | 77.4 / 77.4 |
| ss_cold | 52.2 / 47.4 | 83.8 / 80.8 | 77.5 / 77.5 |
| ff_cold | 81.8 / 75.3 | 75.8 / 73.0 | 79.5 / 79.5 |

The extraction keeps a metal4-to-metal3 overlap capacitance on top of each MIM device, so C1 and
the Miller capacitor read about 4.5 % high in the extracted runs (see `signoff/pending`).

Stage-1 mismatch, bench `mismatch` (30 fixed seeds at tt_mm, extracted integrator1, same CI run):
opamp1 offset sigma 0.86 mV (worst 2.31 mV), Rin/Rd1 and Roff1/Rd1 sigma 0.13 % and 0.14 %,
comparator offset sigma 4.3 mV. Its `static_error_pct`, the stage-1 DC error from the averaged
current balance at the virtual ground with these figures, is at most 0.68 %FS over the 30 samples.
It is not a sign-off figure: the row dc_code_mismatch is judged on the model, which is not
built yet. The drawing, its matching and its DRC, LVS and extraction are judged by
`signoff/integrator1.toml`.

![Spectrum at tt](doc/spectrum_tt.png)

The spectrum above is 512 output codes of a -3 dBFS sine at 36 kHz through the whole converter
at tt (integrator1 extracted, the other blocks schematic), written by `make sim` to
`build/sim/spectrum_tt.png` and copied here. That ngspice run took 1095.8 s of CPU time for
679,803 transient iterations and 167,297 time points, alone on the machine. Its SNDR of 56.2 dB
rests on 16 noise bins in 192 kHz and is not the peak-SNDR row, which the specification judges
on the model.

The discrete-time choice of the loop gains is in `doc/coefficients.rst` (a design calculation
on the ideal cascade, not a sign-off figure), the block benches at the crossings of the
specification's ranges in `doc/crossings.rst`, the review findings and the runs that cover them
in `doc/design_review.rst`, the amplifier operating points in `doc/operating_point.rst`, and
each design failure met with its cause and fix in `doc/failures.rst`.

## Use

```
make sim     # Python packages into build/venv, netlists, layout, then a -3 dBFS sine through the whole converter at tt: codes and spectrum in build/sim/
make test    # the same build, pytest, then signoff run on every configuration in signoff/
```

Both need only the tools of the design machine: ngspice 45 with XSPICE d_cosim, xschem, Magic,
Netgen, KLayout, Icarus Verilog 13, Python 3.11 with venv, the SKY130 PDK under `$PDK_ROOT`
(default /opt/pdk, with PDK defaulting to sky130A) and `signoff`. The Python packages of
`requirements.txt` are installed by make into `build/venv`. `.ci/run` runs `make test`.

Other targets: `make layout` draws integrator1 into `build/layout/`, `make layout-image`
renders `doc/integrator1_layout.png` from it, `make coefficients` writes
`doc/coefficients.rst`, and `make crossings` runs the block benches at the crossings of the
specification's ranges (`doc/crossings.rst`).

## Sign-off

The project needs the sign-off command `signoff`, which is installed on the design machines and
in CI and is not part of this repository. Two configurations hold the specification:

| Configuration | Kind | Contents |
|---|---|---|
| `signoff/adc.toml` | models | every row of the converter, on transistors at the four corners of `signoff/adc.limits.toml` |
| `signoff/integrator1.toml` | analog | the drawn first integrator alone: DRC (KLayout and Magic), LVS, extraction and the row of `signoff/integrator1.limits.toml` |

The `.limits.toml` files are committed copies of the locked limits. Only a run whose last line
is SIGNOFF PASS is signed off. A run that ends SIGNOFF OPEN has failed only on items listed in
`signoff/pending`, which CI prints, with the reason for each.

Planted faults, each a patch applied to a copy of the project:

| Patch | Slip | Caught by |
|---|---|---|
| `tests/faults/miller_cap_decimal.patch` | opamp's Miller capacitor ten times too small | pm_integrator2 |
| `tests/faults/cascode_source_swap.patch` | the drawing gives cascode M1C the source net of M2C | LVS of integrator1 |

## Contents

| Folder | Contents |
|---|---|
| xschem | leaf cells: opamp, opamp1, integrator1, integrator2, strongarm, ladder, dac_driver, bias |
| layout | Magic script of integrator1 and the KLayout renderer of its picture |
| spice | levels above the cells: quantizer, modulator, converter (logic through d_cosim) |
| rtl | conversion logic in SystemVerilog, its Icarus testbench and the d_cosim wrapper |
| benches | ngspice decks, the crossing search and the command benches |
| measure | sinc2-weighted average, FFT SNDR, stage-1 static error, comparator trip points |
| model | ideal discrete-time cascade and the choice of a1 and a2 |
| signoff | sign-off configurations, locked limits, pending list |
| doc | coefficients, crossings, design review, failure notes, operating points |
