Conversion logic of adc4
========================

adc4_logic (``rtl/adc4_logic.sv``) runs pair A exactly as the second-order converter does and
adds pair B's two loops and the order-4 combiner. Pair A's sample clock, quantizer decode, PWM
encoders, replica timer and second-order combiner are one module, ``rtl/pair_a_logic.sv``,
which adc_logic and adc4_logic both instantiate, so the order-2 code of adc4 is bit for bit the
code of adc. The d_cosim wrapper is ``rtl/adc4_logic_cosim.sv``.

Ports
-----

========================  =========  ===================================================
Port                      Direction  Function
========================  =========  ===================================================
clk                       in         24.576 MHz clock
rst_n                     in         reset, asserted at once and released on a rising edge
q1 .. q4 [2:0]            in         quantizer latches, bit 0 on the low tap
plain                     in         combiners with w = 1
order4                    in         1 for the order-4 code, 0 for pair A's order-2 code
timer_low, timer_high     in         replica timer latches
sample_clk                out        6.144 MHz, high for the first half of the period
pwm1, pwm2, pwm3, pwm4    out        DAC pulses, code k from (4 - k) T/8 to (4 + k) T/8
pwm1_n, pwm2_n, pwm3_n    out        complements of pwm1, pwm2 and pwm3
pair_b_off                out        high while pair B is powered down and parked
timer_discharge .. chop   out        replica timer control, as in adc
code [19:0]               out        signed, 12 fractional bits
code_valid                out        high for one clock from 2T/8 when code is valid
weight_ready              out        high once the first timer average has loaded w
weight [13:0]             out        w, 12 fractional bits
========================  =========  ===================================================

adc_logic keeps its ports. Its weight_ready stays inside the module.

Modes
-----

order4 passes two flops and is taken at the start of a sample. In order 2 and in reset,
pair_b_off is high and pair B's latches are read as code 0, so pwm3 and pwm4 stay low and
pwm3_n high. code is pair A's order-2 code, loaded at 2T/8 of its own sample, and code_valid
rises on the fifth sample after reset, as in adc.

In order 4, code carries the order-4 word of the previous sample, loaded at 2T/8. The order-4
path starts from a cleared history at the first sample in which pair B is on and the
coefficients of the weight are in force, and its words are valid from the fourth path sample
on. code_valid is high in order 4 when, in addition, pair B has returned to its range: four
samples in a row with neither k3 nor k4 at 0 or 3, or 32 samples after pair_b_off fell. The
Icarus testbench gives these first valid order-4 codes:

=============================================  ===============================
Start                                          First valid order-4 code
=============================================  ===============================
reset in order 4, pair B on a rail 12 samples  sample 26 (coefficients ready at 22)
order 2 to order 4, pair B in range            4 samples after pair_b_off falls
order 2 to order 4, pair B on a rail           32 samples after pair_b_off falls
=============================================  ===============================

A change to order 2 gives valid order-2 codes at once, since pair A never stops.

Order-4 combiner
----------------

``rtl/combiner4.sv`` forms the words of the combiner of ``doc/fourth_order.rst`` with 12
fractional bits, rounding every product halves up and saturating the state, y12, y34, the
second difference and the output at 20 bits. The constants are parameters of combiner4.

===========  =================  ===================================
Parameter    Word               Meaning
===========  =================  ===================================
A1_NOMINAL   4226               a1nom of stage 2's residue
RHO2         4956               a2 = rho2 / w
RHO3         4096               a3 = rho3 / w
INTER_PAIR   3385               K, c = K w^2
SLOPE        4091               B, beta = B w - 1
CUBIC0..3    -43, 37, 56, -49   table on k1
LEAK         1189               L, eps = L (w_tt - w) on d2[n-1]
LEAK_WEIGHT  4237               w_tt, where eps is 0
DELAY        2                  samples of delay on y12
===========  =================  ===================================

The coefficients follow the weight word through a restoring divider, one quotient bit a clock,
five divisions of 16 bits in about 22 samples, and the new set replaces the old one whole at
2T/8. The weight is held at 1024 (w = 0.25) or above, so that no quotient needs a seventeenth
bit. Over weight words 1024 to 16383 the feedback coefficient stays within 0.62, so the state
stays below 0.6 of its 20-bit limit and only the output can saturate. eps is one product of
the new weight, formed beside c and beta, and lies within -0.86 to 0.23 over the same words,
so it is held in 14 signed bits and its product with d2 (at most 3 in size) is exact.

The pipeline takes pair A's state and y34 at 4T/8, pair B's filtered second difference and the
k1 table at 6T/8, and the output sum at 2T/8 of the next sample.

Verification
------------

``make rtl4-test`` runs ``rtl/adc4_logic_tb.sv`` in Icarus on the codes and words of
``tests/cases/combiner4_codes.txt``, which ``tests/cases/combiner4_codes.py`` writes. The
generator forms the words with the arithmetic above. It follows a mode schedule of 2,600
samples: order 4 from reset to sample 2000 at the reset weight, order 2 to 2150 (the first
timer average loads w near sample 2048), order 4 to 2300 at the measured weight, order 2 with
plain from 2350, and order 4 with plain from 2400, pair B on a rail for its first 40 samples.
Five more records run combiner4 alone at weight words 700, 1024, 3170, 5500 and 16383, the last
into saturation.

The testbench checks every order-4 and order-2 code against its expected word, the edges and
levels of all seven PWM outputs, pair_b_off, code_valid in every half-slot, weight and
weight_ready, the path's words against their limits, and unknown outputs from reset on. Three
more starts load the first weight after the latches power up at low = 1, high = 0 and at
low = 0, high = 1, and after a reset in the middle of timer run 2. Each gives w = 5010, the
weight of a clean start. With the synchroniser's blanking removed, the first and third give
5033.
