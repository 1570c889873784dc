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

RESULTS_TABLE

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
