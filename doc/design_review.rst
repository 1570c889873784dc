Design review
=============

The plan was reviewed before any design work by reviewers who had no part in it, each working
concrete cases through it by hand. A second review of the plan added one case on the start-up
bench. Rows 12 to 20 come from a review of the landed first circuit, by reading its netlists and
by runs on it, rows 21 to 24 from the review of the amendments that added the weighted
combiner and its R C timer, rows 25 to 35 from a review of the signed-off converter and of
the amendments that followed it, rows 36 to 42 from a review of the averaged timer, the drawn
replica and latch and the thirty mismatch samples, and rows 43 to 47 from a review of the plan
of the fourth-order mode, numbered as in that review. The table keeps each failing case, its severity, the fix and the test or run that covers
it now. A run named here is a bench of ``signoff/adc.toml`` (or of ``signoff/adc4.toml``,
where it says so) or a test under ``tests/``; where the
covering run does not exist yet, the row says so and the item stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 22 10 30 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - ss_hot with a full-scale sine. The R C span left out the res_high_po temperature
       coefficient, the MIM plate-edge term and the loss of a1 and a2 to finite UGB, and took a
       low a2 as harmless, so the stage-1 leak gave 49.1 to 49.5 dB.
     - breaks sndr_peak
     - Nominals chosen on the discrete-time cascade at both R C extremes, with the spread taken
       from schematic runs of an Rd1 resistor and a 40 um C1 plate (bench rc_spread): a1 = 1.04,
       a2 = 1.2. Full scale at 95 % of the DAC range. C1 is one 40 um plate and Rd1 sets a1.
       Constant-gm bias with MIM Miller capacitors keeps the UGB loss constant.
     - ``model/coefficients.py`` and its table in ``doc/coefficients.rst`` (design calculation);
       rows sndr_peak and sndr_peak_stretch (bench model) at every corner.
   * - 2
     - ss_cold operating point. A pfet_01v8 threshold near 1.13 V leaves no room for the
       class-AB control at 1.62 V, and the lvt pair keeps 0.14 V of drain-source voltage under a
       pfet_01v8 mirror.
     - breaks gain, pm and ugb at ss_cold
     - Every PMOS of the amplifier is pfet_01v8_lvt. The operating point was run at ss_cold and
       ss_hot before sizing.
     - bench opamp_op at tt, ss_cold and ss_hot (outside CI); loop benches at every corner.
   * - 3
     - Any code sequence with k = 3. The k = 3 pulse rises at T/8, the edge on which the code is
       registered, so a flop reading the code register launches the previous code.
     - breaks dc_code_typical
     - The rise at T/8 is decided from the comparator outputs at that edge. The code register
       drives only the later edges.
     - ``rtl/adc_logic_tb.sv`` (every DAC edge for every pair of consecutive codes, bench
       logic_reset); dc_code_typical.
   * - 4
     - The integrator loop gain rises through 0 dB near 400 Hz and falls through it near 60 MHz.
       A first-crossing measure reads 0.0004 MHz and about 270 degrees.
     - can fail the ugb and pm rows on paper
     - The loop benches take the last falling crossing, searched from the top of the sweep.
     - loop benches integrator1_loop and integrator2_loop at every corner; row loop_crossing, a
       computed loop gain with two crossings and a known answer (row 16).
   * - 5
     - ff_cold with res low. Rin with Rx was 44 kOhm, below the 50 kOhm claimed, and the source
       divider moved the gain.
     - minor
     - Rd1 near 100 kOhm and the stage-2 network scaled (Ra 80 kOhm, Rx 288 kOhm, Rd2 160 kOhm).
     - rin_kohm printed by integrator1_loop at every corner.
   * - 6
     - vin = vcm + 0.4 V, k1 = 3, k2 = 2. Stage-2 ripple on a sampled 0.1 V swing gave 0.29 Vpp
       against the 0.3 V stretch limit.
     - minor (stretch)
     - D2 = 0.05 V, one ladder unit, on taps t11, t12 and t13.
     - bench swing.
   * - 7
     - dc.power_mw leaves out the conversion logic, which runs as RTL in d_cosim.
     - minor
     - The datasheet adds the flow's power estimate of the logic and says so.
     - power row; the power estimate of the logic (bench logic_flow), added in the datasheet.
   * - 8
     - The DC budget had no line for the amplifier's systematic offset.
     - minor
     - Amplifier offset sigma below 0.8 mV and systematic below 0.3 mV.
     - dc_code at every corner; opamp_op prints the systematic offset; dc_code_mismatch (bench
       mismatch, 30 samples on the model).
   * - 9
     - The ladder was said to settle within 20 ns, which with 12 kOhm and 1 pF is 1.7 time
       constants.
     - minor
     - Harmless, since the taps have T/2 before the next decision.
     - bench quantizer_delay (kickback_mv, the tap error left at T/2); dc_code.
   * - 10
     - ff_cold near full scale. With a1 = 1.40 the stage-1 state can swing about 1.2 codes past
       the input, so quantizer 1 may overload.
     - watch
     - The peak is taken over amplitude.
     - ``model/coefficients.py`` (ff_cold column); sndr_peak at ff_cold, whose peak is taken over
       level.
   * - 11
     - Start-up at ss_cold that leaves the beta multiplier at leakage current. The final value is
       then the leakage, settle_us comes out near 1 us and the row passes while both amplifiers
       stay off.
     - breaks bias_startup in effect
     - The startup bench also requires the final current to lie between 5 and 20 uA, half to
       twice the 10 uA design current, and otherwise prints the full run length as settle_us.
       The whole-converter transients start from the same supply ramp with every node at 0 V.
     - bench startup at every corner; bench dc, which starts from a supply ramp.
   * - 12
     - Thirty seeds at tt_mm with the shared amplifier as a follower: offset sigma 4.8 mV (pair
       3.9, load 1.8 and class-AB sources 1.0 mV at the input). The converter input sees it 2.15
       times, so the worst of 30 is 2.3 to 3.5 %FS.
     - breaks dc_code_mismatch
     - Integrator 1 has its own amplifier, opamp1: pair 320/0.5 um in 40 fingers, load
       144/1.5 um, 6 um long class-AB sources, 118 uA in the pair, Miller capacitor 4.6 pF and a
       1.4 kOhm nulling resistor. Integrator 2 keeps opamp, whose offset cancels at DC.
     - row dc_code_mismatch (bench mismatch, 30 samples: block runs of the extracted integrator1,
       then the model at plus and minus half scale); loop rows of integrator1 at every corner,
       extracted.
   * - 13
     - StrongARM kickback at each reset edge of the clock: v1 steps about 77 mV and the virtual
       ground of integrator 1 +70/-45 mV. A part that depends on the decision would be an
       unshaped stage-1 error.
     - watch
     - Measured, not changed. The charge into C1 that depends on the decision is 0.0003 % of a
       full-scale sample charge at tt and 0.0002 % at ss_hot, against a trigger of 0.05 %. The
       earlier figure of about 1 fC a sample was a rounding effect of the measurement.
     - row kickback_code (bench kickback) at every corner.
   * - 14
     - The estimated wire loads CWG and CWO of integrator1 would stay in a drawn block, and LVS
       refuses ideal elements.
     - blocks the layout
     - Removed from integrator1. Extraction gives the wiring (about 1.9 pF in all); integrator2
       keeps its estimates.
     - lvs and pex of ``signoff/integrator1.toml``; loop rows of integrator1 on the extracted
       netlist.
   * - 15
     - The ladder's resistor bodies sit on vrefn because the cell has no vss port, so a drawing
       could not match it.
     - minor
     - The ladder has a vss port, and its bodies and tap wire estimates sit on it.
     - quantizer_settle and dc_code at every corner.
   * - 16
     - Each loop deck carried its own copy of the crossing search, and no case with two crossings
       and a known answer tested it.
     - minor
     - One control script, ``benches/crossing.ngs``, that every loop deck sources, and a computed
       loop gain with crossings at 5.9 Hz and 12 MHz whose phase margin is worked out by hand.
     - row loop_crossing; ugb and pm rows of both integrators and ugb_integrator1_drawn.
   * - 17
     - The swing deck wrote its own sources and released reset at 2.5 us against 1.8 us in the
       command benches.
     - minor
     - The swing bench builds its deck with the command benches' code.
     - row swing_integrator2 at every corner.
   * - 18
     - A clean clone with an empty environment: ``make`` stopped at 'Error 10' because
       xschem/xschemrc reads $PDK and the Makefile hid xschem's message, and ``make test`` needed
       Python packages that only the CI script installed. The CPU times in the README did not
       reproduce.
     - minor
     - The Makefile sets PDK (sky130A) and PDK_ROOT where the shell has none, shows xschem's
       messages and installs the Python packages into build/venv. The README gives two commands
       and quotes ngspice's iteration and time-point counts beside a CPU time, with the run.
     - ``.ci/run`` on a clean clone with an empty HOME.
   * - 19
     - The FFT SNDR dropped 16 samples from a coherent record and used a symmetric Hann window,
       so a clean full-scale tone read 60.1 dB and every record above about 57 dB read low. a1 had
       been chosen with it on one tone.
     - moves the choice of a1
     - Periodic Hann window on coherent records, and a record whose tone leakage would reach
       20 dB below the in-band noise is refused. a1 re-chosen at 1.03 on three tones (21, 63 and
       85 cycles in 8192 samples) at both R C extremes: 51.1 dB worst with the plain combiner.
     - ``tests/test_sndr.py`` (a 75 dB case within 0.5 dB, a quantised tone at 86 dB, records
       0.37 and 0.05 bins off coherence that must fail); ``doc/coefficients.rst`` (design
       calculation).
   * - 20
     - After reset release at tt, integrator 2 stayed on its upper rail until about 3.2 us and
       was back in range near 4.5 us, about 1.45 samples before the first sample that feeds the
       averaged codes. The loop is stopped in reset, so both integrators rail.
     - can break dc_code
     - The logic holds code_valid for the modulator's recovery: the first valid code comes
       four samples after reset release instead of one.
     - row v2_recovery (bench dc, at least two samples of margin) at every corner.
   * - 21
     - The cascade at a1 = 1.04 and a2 = 1.2 at R C x 0.73 with tones from 25 to 64 kHz: 50.3 to
       51.4 dB with the plain combiner, and 49.8 dB with one draw of 5 mV comparator offsets,
       which leaves less than the 0.5 dB margin set as the trigger.
     - leaves 0.25 dB on sndr_peak
     - The combiner weights the stage-2 path by w = N / (a1nom N0), counted from a replica of
       Rd1 C1 (cell rc_timer: 103 units of Rd1's resistor, three plates of C1's size, two
       latches of the quantizer's StrongARM on t9 and t15). On the discrete-time cascade the
       worst extreme moves from 51.1 to 56.0 dB.
     - ``model/weighted.py`` and ``doc/combiner.rst`` (design calculation at both extremes with
       three tones, DC and full scale); rows sndr_peak at every corner, which print the plain
       combiner's peak beside the weighted one; row timer_interval (bench rc_timer) at every
       corner; the Icarus testbench and logic_bench check the combiner bit for bit.
   * - 22
     - A least-mean-squares estimate of w from the codes: the input leaks into d at -51 to
       -85 dBc, so w ran to a clamp in 12 of 15 runs (41 to 46 dB); with the signal removed the
       in-band noise still biased w by 3 to 29 % with practical filters, and settling needed up
       to 2 million samples.
     - breaks sndr_peak and CI time (a proposal)
     - Dropped. w comes from the replica, which no signal reaches and which settles in one
       timer run of about 5 us every 1024 clock periods.
     - ``doc/combiner.rst``; logic_bench checks the count against the replica's crossing times.
   * - 23
     - A tone near 64 kHz at either extreme: 50.4 dB at 62.6 kHz and 53.6 dB at 64.9 kHz, as its
       third harmonic crosses 192 kHz.
     - moves sndr_peak by 1.5 to 4.5 dB
     - Three fixed tone bins in the model bench, near 16, 48 and 63.8 kHz, the highest with its
       third harmonic inside the band's top bins.
     - bench model (``benches/sndr_peak.py``).
   * - 24
     - w holds its reset value until the first timer run ends. If the whole-converter
       transients saw a changing w, the DC rows would depend on the timer.
     - minor
     - The first run starts 1024 clock periods after reset release, after the 90 samples of a
       whole-converter transient, and d has no mean, so the 64-code average does not depend on w
       (0.03 %FS at w = 1.31 on the discrete-time cascade).
     - bench dc prints the weight word through both transients; ``doc/combiner.rst`` (DC
       column).
   * - 25
     - The dac_driver's port fell 0.428 ns and rose 0.243 ns after its pwm edges at tt (0.135
       to 0.358 ns apart over the corners), so every pulse of a code above 0 carried 0.17 ns
       less charge than its width and code 0 none. The model took one mean delay and read the
       DC codes 0.12 to 0.15 %FS low.
     - moves model_agreement and the harmonics
     - Pull-up pfet_01v8 W 16 L 0.15 in place of pfet_01v8_lvt W 40 L 0.35, so buf_4 drives a
       quarter of the gate: the delays lie within 30 ps at every corner. The block runs measure
       each direction's delay and edge, and the model takes both.
     - row model_agreement (bench dc) at every corner; ``tests/test_model.py`` (a pulse that
       starts or ends 1 ns later moves the average by its charge).
   * - 26
     - The rc_timer bench released the discharge and clocked its latches at a phase that the
       logic never uses. At the logic's phase the t15 crossing at tt fell 0.28 ns after a latch
       edge and the count flipped between 49 and 50 (the whole converter counted 49).
     - moves w by one count
     - The bench runs the logic itself through d_cosim. A 33-unit dither string, switched in
       for k = 0 to 7 periods after release, steps the t9 crossing by about T/8, and the logic
       averages 32 runs, so a count resolves to 1/8 period.
     - bench rc_timer (row timer_interval); row weight_error (bench model) at every corner.
   * - 27
     - The two timer latches cancelled each other's delay but not their trip offsets (3.9 to
       5.4 mV sigma on ramps of 0.75 and 0.45 V/tau): w spread 2.3 to 2.7 % sigma.
     - costs about 1 dB at three sigma
     - A chopper of transmission gates in front of each latch swaps ramp and tap on alternate
       runs and the logic reads the inverted decision, so each offset enters the mean once with
       each sign.
     - rows sndr_mismatch and weight_error_mismatch (bench mismatch, 30 samples, each with its
       timer latches' trips from the latch ramps and its replica ratio).
   * - 28
     - The logic's w a1 was 0.965 to 0.980 at the four corners, while the weight that cancels
       the leak of e1 lies near 1.00 a1: the 0.98 bandwidth factor in a1nom is not borne out.
     - costs 0.7 dB at the ff_cold peak
     - A1 and N0 set at tt from w_ref, the ratio of the in-band cross-spectra of k1 and of the
       stage-2 difference with e1 (``measure/weight.py``), and from the drawn replica's mean
       count. One constant serves every corner.
     - row weight_error (bench model, which prints w, w_ref and their error) at every corner.
   * - 29
     - A count that flips one step between runs changes w while the converter runs and mixes
       out-of-band noise into the band (1.1 dB in second order, far more in fourth).
     - costs 1.1 dB in second order
     - w is loaded only from an average of 32 runs and moves at most one step of 1/4096
       (0.024 %) at a time. The model's timer carries a latch noise of 0.7 mV, an estimate, so
       a flip shows there too.
     - ``benches/sndr_peak.py`` refuses a record whose weight steps by more than one LSB; rows
       weight_error and weight_error_mismatch.
   * - 30
     - C2's bottom plate sat on integrator 2's virtual ground, which took its substrate
       capacitance and substrate noise there.
     - minor
     - Bottom plate on the output, as C1. The kit's MIM model has no bottom-plate term, so the
       loop rows do not move (61.77 MHz and 69.45 deg at tt before and after).
     - rows ugb_integrator2 and pm_integrator2 (bench integrator2_loop) at every corner.
   * - 31
     - The power figure summed signed rail powers, so vrefn's sunk current came in negative.
     - minor
     - Each rail's mean power counts with its magnitude.
     - ``tests/test_converter.py``; row power (bench dc).
   * - 32
     - Every weighted peak sat at 0 dBFS with SNDR still rising, and the three seeds varied only
       the noise.
     - watch
     - The model bench runs five more levels up to +3 dBFS for the datasheet's curve (the row
       keeps its peak up to 0 dBFS), and each seed also draws the sine's phase and both
       integrators' start state.
     - bench model; ``doc/sndr_level.png``; ``tests/test_model.py``.
   * - 33
     - A schematic with a broken line netlisted with exit 0 and a device dropped; a wrong kit
       gave a bare make error and PDK was honoured by xschem alone; the model took a negative
       resistor or a zero capacitor and returned codes.
     - hides a broken circuit
     - Each netlist is counted against its schematic (``mk/netlist_check.py``); make checks
       $PDK_ROOT/$PDK up front and layout, flow and renderer take the kit from PDK; the model
       runner refuses a parameter no circuit has, with the file and line it came from.
     - ``tests/test_netlist_check.py``, ``tests/test_build.py``, ``tests/test_model.py``.
   * - 34
     - integrator1_alone gave 86.1 MHz at ss_cold against 47.4 MHz in integrator1_loop.
     - checked
     - The same single falling crossing: the bench feeds the nominal 10 uA, where the bias cell
       gives 7.6 uA at ss_cold, and the loop gain falls only about 8 dB a decade near its
       crossing. With 7.6 uA the bench reads 48.9 MHz. The bench keeps its nominal bias.
     - a run of the bench's deck at 7.6 uA (recorded in the deck's comment).
   * - 35
     - The transistors showed H2 at -64 dBc where the model had -76 to -80 dBc.
     - the model is 1 to 2 dB optimistic
     - The source was the driver's unequal delays (row 25); with both delays the model
       reproduces H2 near -66 dBc on 2048 codes, and the resized driver removes it.
     - model runs with the old and new driver's delays; the transistor sine at two tones
       (``make sim-transistors``, ``make sim-second``) was not run, and stands in
       ``signoff/pending``.
   * - 36
     - Mismatch sample 11 read ugb1 = 814 MHz from a stage-1 loop gain that stayed within 2 dB of
       0 dB from 100 MHz to 1 GHz, and the model ran the sample with it (weight error +1.96 %).
     - a false figure reached the model
     - The servo's 1 F capacitors swamped the ports' conductances in the ac solve, so the port
       injection above about 50 MHz was rounding noise. Every loop deck sweeps in two bands,
       with the servo at 1 uF above 1 MHz (``benches/loop_band.ngs``). The block runs and the
       loop decks give no figure for a loop gain that falls through 0 dB more than once or
       reads above -20 dB at the top of its sweep. Sample 11 then reads ugb1 = 56.7 MHz and
       +0.19 %, from ``benches/mismatch.py`` run alone on the sample's header.
     - ``tests/test_blocks.py`` (both refusals); bench loop_crossing (both cases give no
       figure); the mismatch bench's 30 samples in CI.
   * - 37
     - Without sample 11, w_ref spreads 0.43 % sigma under mismatch and w only 0.20 %, since the
       timer sees R C and not the rest of a1 (the first amplifier's bandwidth, quantizer 2's
       trips).
     - moves weight_error_mismatch
     - A variance budget on the model with one parameter group put back at a time, and the
       two largest shares fixed in the circuit.
     - not covered yet. weight_error_mismatch stays in ``signoff/pending``.
   * - 38
     - ``benches/sine.py`` refused a record in which w took one step of 1/4096, which every
       2048-code record after an average can meet, and ``benches/model_sine.py`` checked
       nothing.
     - refused a valid record
     - Both accept single steps, refuse larger moves and print the weight's range.
     - ``tests/test_sine.py``. ``make sim-transistors`` and ``make sim-second`` were not run on
       this change.
   * - 39
     - timer_low and timer_high entered the logic's flops straight from the latches, whose
       decision on a slow ramp can outlast the half period that the logic allows.
     - a count off by one
     - Two flops on each, whose fixed delay cancels in the count.
     - Icarus testbenches (``make rtl-test``, ``make rtl4-test``); logic flow of adc at both
       corners.
   * - 40
     - The replica-capacitor fault was caught only by the model bench's weight row, so it
       reran the whole model bench at four corners.
     - costs CI time
     - Aim it at a short bench that it moves.
     - not covered yet; the fault still runs the model bench.
   * - 41
     - README and datasheet disagreed on about fifteen figures, and two pictures predate the
       timer and the driver.
     - documents drift
     - One generator from one run's values for both tables; the pictures drawn again.
     - not covered yet.
   * - 42
     - The drawn StrongARM decides in 21.9 ns at tt against 8.4 ns on the schematic, because
       of 12 to 18 fF of channel wiring on its inner nodes. In the converter it decides after
       the logic reads the quantizers and late in the replica timer, so w is wrong and peak
       SNDR fails.
     - the drawn latch cannot be used
     - A compact hand-placed core, then the converter on the extracted latch.
     - not covered yet. Row strongarm_delay_drawn stands in ``signoff/pending``.
   * - 43
     - Stage 2's adder leaves c_r (x - k1) with c_r = (a1nom - a1)/2, which H(z) does not
       cancel: about 70 dB at ss_hot.
     - breaks sndr4_peak at ss_hot
     - H'(z) with (1 - c_r) - (1 - a1 - c_r) z^-1 in its denominator, c_r formed from the
       timer's a1, in ``model/combiner4.py`` and ``rtl/combiner4.sv``; the residues of
       integrators 3 and 4 in the proof.
     - ``doc/fourth_order.rst`` (``make fourth-order``, design calculation); row sndr4_peak
       (bench model4 of ``signoff/adc4.toml``) at every corner.
   * - 44
     - code_valid rose 5 samples after reset while w held its reset value for about 2060
       samples, 23 to 33 % off at the R C extremes, and pair B sat on a rail after reset.
     - the first 2060 codes far off
     - weight_ready low until the first average loads w, in both orders; pair B parked in
       reset and released by its bias; in order 4 code_valid also waits for pair B's return.
     - ``make rtl4-test``; rows dc4_margin and mode_return (bench dc4 of ``signoff/adc4.toml``,
       tt only).
   * - 45
     - A two-flop synchroniser showed the states from before a run in its first two periods,
       so a latch power-up state or a reset in the middle of a run made the first weight
       2.9 % high.
     - first weight 2.9 % high
     - The synchroniser is blanked at each run's start.
     - ``make rtl4-test`` (both latch power-up states and a reset in the middle of a run give
       the same first weight).
   * - 46
     - At eight fractional bits the order-4 combiner's rounding alone gave a 71 dB floor.
     - a 71 dB rounding floor
     - 12 fractional bits in state, products and output, saturating.
     - ``doc/fourth_order.rst`` (rounding rows); ``make rtl4-test`` and bench model4, both
       bit-true against ``model/combiner4.py``.
   * - 47
     - With the latch trips of mismatch, e2 reaches about 1.0 code in size, where the first bound
       came from ideal thresholds.
     - pair B overloads under mismatch
     - The proof's records carry latch trips of 5.4 mV sigma (79.4 dB at ss_hot) with
       s3 = s4 = 1.
     - ``doc/fourth_order.rst``; rows swing_integrator3 and swing_integrator4 (bench swing4 of
       ``signoff/adc4.toml``, tt only). Pair B under mismatch is not run yet.
