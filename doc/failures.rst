Design failures
===============

Each entry gives the failure as it was first seen, its cause and the fix. Figures are from
schematic runs of the named bench.

Amplifier and integrators
-------------------------

Loop gain could not be broken at the amplifier output
   The amplifier output and C1 share the integrator's out port, so a series injection at that
   port leaves the path through C1 closed. Injecting at the vcm pin instead read the phase margin
   about 11 degrees high and the UGB low, because the loop really runs through inn and the
   mirror, whose pole lies near 80 MHz. The loop benches now inject two shunt currents, one at
   out and one at the dac port, probe the virtual ground, solve for the amplifier's
   transconductance from vg, remove the direct path through C1 and form the return ratio of an
   output break. A replica with an explicit 0 V break and Middlebrook voltage and current
   injection agreed within 0.02 MHz and 0.01 degrees for both integrators at all four corners.

DC gain of 52 dB
   The first loads had L = 0.5 um, and the input pair's output conductance dominated. The loads
   are now L = 1 um, the input pair has cascodes and the mirrors have L = 2 um, which gives 67 to
   73 dB.

Systematic offset of 3.3 mV
   The class-AB bias sources M8 and M9 differed by 8 % because the drain of M6 sat at 1.1 V.
   The cascode M6C and a longer mpb and M8 bring the offset to 0.03 to 0.20 mV.

Input resistance read as 0.43 kOhm
   An AC run at 1 Hz has both integrators open-loop. The input resistance now comes from a DC
   step with the servo closed.

Longer loads broke the phase margin
   Loads at L = 1.5 um gave 70.6 dB at tt, but the mirror pole moved down and the phase margin
   of integrator 2 at ff_cold fell to 49.9 degrees. The loads went back to L = 1 um.

Amplifiers held off from a cold start
   The first whole-converter transient, started from a supply ramp with every node at 0 V, left
   both integrator outputs at the upper rail. The cascode bias vbn comes from a PMOS mirror of
   pb, and pb needs the cascode M6C, whose gate is vbn, so both stayed off with the tail node at
   0 V. An operating point finds the conducting state, so the loop benches had not shown it. Two
   pfet_01v8 of W = 0.42 um and L = 15 um in series now trickle about 0.2 uA into the vbn stack.

Stale amplifier copy in the integrator netlists
   xschem writes the amplifier into each integrator's netlist, and make rebuilt the integrators
   only when their own schematics changed, so a bench ran an amplifier without its Miller
   capacitor (169 MHz and -27 degrees at tt). The integrator netlists now depend on the
   amplifier's schematic and symbol.

Input offset of 4.8 mV in the shared amplifier
   Thirty seeds at tt_mm gave an offset sigma of 4.8 mV, from the 8/0.5 pair, the lvt mirror
   load and the class-AB bias sources, which the converter input sees 2.15 times. Integrator 1
   now has its own amplifier, opamp1, with a 320/0.5 pair, a 144/1.5 load and 6 um long bias
   sources, which gives 0.86 mV on the extracted layout (bench mismatch, 30 samples).

Phase margin lost to the long mirror load
   With a nulling resistor of one or two squares, opamp1's phase margin at ff_cold fell to 32 to
   47 degrees, set by the pole of the long load. About 1.4 kOhm puts the zero below the crossing
   and gives 73 to 84 degrees.

Offset read through the ports with vrefn at 0.3 V
   The mismatch bench first held the vrefn port at its rail, so 1.5 uA flowed through Rd1 and the
   offset read -3.3 mV, set by the exact value of Rd1. With vrefn at vcm only about twice the
   offset stands across Rd1.

Tight tolerances broke the operating point
   With reltol = 1e-6 and abstol = 1e-15 the integrators' operating point failed both gmin and
   source stepping. The default tolerances converge, and the bench fails on a stepping failure.

Bias
----

ss model bin of a long pfet_01v8
   A pfet_01v8 of W = 0.42 um and L = 20 um stops ngspice at ss ("Pclm is not positive"). The
   start-up pull-up is two L = 15 um devices in series.

Bias current off by 9 %
   Private runs without ngspice's hsa compatibility mode gave 9.98 uA where the sign-off runs
   gave 9.09 uA. R1 went from L = 22 um to L = 20 um, and every later run sets ngbehavior=hsa.

Quantizer
---------

Hysteresis of about 8 mV
   The NAND latch loaded the StrongARM outputs with a gate capacitance that depended on its
   state. One inverter on each side now isolates it, and always starts from the same state.

Trip point more than 20 mV off behind a resistive input
   A fast tail (4/0.15) slewed the tail and drain nodes onto the 300 Ohm input during the
   decision. The tail is now weak and long.

Taps still 3 mV off at the next decision
   The kickback charge had not settled, since all tap capacitors move together through the ladder
   with a time constant near 85 ns. Each used tap has 5.5 pF, and copies of the input devices
   hand the gate charge back after the decision, which leaves about 0.5 mV.

Kickback copies shifted the trip point
   Copies switched directly by the clock released their charge before the decision, which moved
   the trip by 1 to 2 mV. They are now driven from a NAND of the latch outputs with a slow pull-up,
   plus two small copies switched by the clock.

Missed 1 mV decisions at ff_cold
   Two neighbours on the shared input pulled it through the 300 Ohm source while the marginal
   comparator was still deciding. The input pair went from 8 to 6 um and the tail from 3 to 6 um
   long, which slowed ss_hot to 16.0 ns.

No model bin for an lvt finger
   A 7 um nfet_01v8_lvt in 4 fingers (1.75 um each) has no BSIM bin and stops ngspice. Finger
   widths are chosen from the binned ones.

Comparator trip point taken from a late glitch
   A measure at the last falling edge of q caught a glitch after the decision. The mismatch bench
   samples the decisions at fixed instants, and its coarse and fine ramps are separate decks whose
   tap levels must agree.

Comparator threshold that depends on its recent decisions
   Near its threshold the StrongARM dithers over up to 8 mV, and slow and fast ramps trip up to
   8 mV apart. The mismatch bench takes the input at which half the decisions are high, over a
   fine window of +/- 12 mV, and fails a run with more than two unresolved decisions.

Kickback charge rounded away by the measure
   The first kickback bench integrated the virtual ground with ``meas``, whose results keep six
   significant digits, so an area near 1e-13 V s per period was rounded and read -0.02 to
   -0.05 % of a full-scale sample charge. The measures now work on vg less its quiet value. The
   deck and a Python integral of the written trace agree (-0.00326 and -0.00327 %), and step caps
   of 0.05 and 0.02 ns agree within 1 %, while 0.2 ns reads about 10 % low. The earlier estimate
   of about 1 fC a sample came from the same effect.

Conversion logic
----------------

Sample clock at twice its rate in the converter
   With adc_bridge thresholds of 0.4 vdd and 0.6 vdd, a clock edge that had a time point inside
   the band reached Icarus as 0 to x and then x to 1, which Verilog counts as two rising edges.
   The sample clock ran at T/2 and code_valid never rose. A standalone logic deck missed it,
   since its larger time steps jumped the band. The bridges now switch at vdd/2 with no unknown
   band.

Icarus $isunknown on a concatenation
   Icarus 13 returns 1 for a concatenation with no unknown bit. The testbench gathers the
   outputs on a wire first.

d_cosim input width
   A 9-bit input vector for 8 signals made d_cosim warn "input counts: 8/9". The input vector is
   8 bits wide.

d_cosim output delay
   d_cosim has its own delay parameter, 1 ns by default, which moved every logic output. Every
   deck sets delay=100p.

Whole-converter transient over its CPU budget
   With the output step of 0.2 ns, ngspice capped its internal step there, and the 16 us
   transient took about 13 CPU-minutes. With a 2 ns cap and trtol back at 7 for the XSPICE
   devices, a 5 us run gave the same codes and integrator-1 samples within 1 mV, in a third of
   the time.

Swing window inside the start-up
   The first swing run read 0.72 Vpp on integrator 2, because its window began 1.5 us after reset
   while integrator 2 was still leaving the upper rail it holds during reset. In steady state it
   swings about 0.18 Vpp. The sine now starts at 3 us and the window runs from 6 us.

Integrator 2 back in range just before the averaged codes
   The loop is stopped in reset, so DAC1 holds vrefp, v1 sits on its lower rail and v2 on its
   upper one. After release v1 needs about 1.2 us to return and v2 then comes back at about
   0.6 V/us, so at tt and ss_cold v2 was back in range only 1.45 samples before the first sample
   that feeds the averaged codes. code_valid now waits five code loads after release instead of
   two, so the first valid code comes four samples after release, and the dc bench prints the
   margin (4.45 samples at tt).

Testbench end of run
   The testbench reported false failures in the uncoded period after the last code. It now ends
   just before that period.

Layout of integrator 1
----------------------

Generated units dropped
   Magic refuses a new instance that lands on an identical copy, so the second unit of the pair
   vanished. Every unit is generated at its own place, its contacts are read from its cell, and
   it is then moved.

Vias between resistor contacts
   With an even unit count the unit centres sit on half pitches, and integer division put every
   via between two contacts. The centres are now computed as (2i - n + 1) pitch / 2.

Guard-ring corners
   The generator's metal1 ring on both the top and the left sides overlaps the contacts at the
   corners (ct.2, m1.1). Only the left and right sides carry metal1.

Metal3 spacing
   Two stubs 0.65 um apart, and a riser next to a via pad one track away, failed met3.2. Stubs are
   at least 0.7 um apart, with 0.75 um of vertical clearance.

Ring through the compensation resistor
   A group ring closed flush with its last unit cut through the implant of RZ. The ring clears
   the last unit by the same margin as the first.

Wiring capacitance of the drawn amplifier
   The extracted integrator1 loses about 5 MHz of loop UGB against its schematic at every corner
   (59.6 against 65.0 MHz at tt, bench integrator1_loop); with every parasitic capacitor removed
   it gives 65.8 MHz, so the loss is wiring, mostly on gn and nd. The schematic was sized with
   that margin, and the extracted rows hold at every corner.

R C timer and weighted combiner
-------------------------------

Early count at ff_cold
   The first timer bench read 31 in place of 37 at ff_cold. With a 1 ns step cap a StrongARM's
   NAND latch flipped for one step and was read as an early decision. benches/rc_timer.sp runs
   with a 0.25 ns cap, and 0.1 ns gives the same count.

Ramp crossing read early at ff_cold
   The latch edges kick vrefn by about 7 mV for under 1 ns, and the ramp and the taps move with
   it, so the crossing of the bare ramp came 0.9 % early. The crossings are now taken on the ramp
   less vrefn.

Timer bench flagged as a failed run
   The deck prints a figure named error_pct, which the runners' pattern for ngspice errors
   matched. The pattern now leaves that name alone.

Latch threshold at random over 14 mV
   The fine latch ramp of the t15 latch decided at random at ss_hot. The 5 ns step cap of the
   latch ramps let the latch's memory of its last decisions move its threshold; caps of 1, 0.5
   and 0.25 ns give one clean turn and the same trip points. The latch ramps of the block runs
   and of the mismatch bench now run with a 1 ns cap and narrower passes. Over 30 samples the
   six latches' offset sigma reads 3.9 to 5.4 mV with the 1 ns ramps, against 4.3 mV before.

Rounding check passed a truncating weight
   The first timer check used N = 58, whose w is 294.30 LSB, and rounding and truncation give
   the same word, so a design without rounding passed. The testbench uses N = 63 (319.68 LSB),
   which truncation turns into 319.

Unpacked array parameters in Icarus
   Icarus 13 stops with "sorry: unpacked array parameters are not supported yet". The timer
   times of each run in the testbench are functions.

Order-4 path started before its coefficients
   After reset in order 4, pair B runs from the second sample while the divider gives the
   coefficients of the reset weight only from sample 22, so the path's first samples ran on a
   cleared coefficient set and its state parted from the reference's. The path now stays
   cleared until the coefficients of the weight are in force, and code_valid counts the
   path's samples from there.

Icarus crash on a return inside a nested loop
   Icarus 13 ended with a segmentation fault at the first call of a testbench function that
   returned from inside a for loop holding a block-local variable. The function now sets a
   flag and returns once after the loop. Icarus also rejects queues of unpacked arrays,
   structs and ``inside``, so the recorded codes are a queue of packed words.

Slack lines out of order in OpenSTA
   A ``puts -nonewline`` ahead of ``report_worst_slack`` does not come out in order in sta, so
   prefixed slack lines never appeared. flow/report.py reads OpenSTA's own "worst slack max"
   and "worst slack min" lines and needs exactly one of each.

Flow stopped at the first ABC pass in an empty shell
   In a clean clone run with ``env -i`` and an empty HOME, as CI runs, Yosys and yosys-abc sat
   idle for 20 minutes at the first ABC pass, each waiting on the other's pipe. LANG alone and
   TERM=dumb left it hanging, and TERM=xterm let the same flow route in about two minutes, so
   ``make flow`` sets TERM=xterm.

CI over 30 minutes
   The first clean-clone CI run with the model took 31.6 minutes: the kickback bench, 14
   CPU-minutes a corner, was dispatched last, after every bench of a locked row. Its deck now
   integrates two periods in place of four (0.00027 % at tt against 0.00028 %), and its row comes
   first among the project's own rows.

Real-number model and block runs
--------------------------------

Model build of 75 MB
   Verilator unrolled every loop over the 9 by 9 matrices of the exact discretisation, and the
   first build wrote 75 MB of C++ and had not ended after three minutes. With ``--unroll-count 4``
   it writes 0.8 MB and builds in about 15 s.

Every model parameter read as missing
   Under Verilator ``$fgets`` into a string returns nothing, and ``$sscanf`` gives -1 when a line
   holds fewer words than conversions. The parameter file is read into a packed buffer and split
   into words by hand.

Comment read as a pragma
   Verilator reads a comment that begins with its own name as a directive, and the build
   stopped. The comment was reworded.

Seeds that disagree on the peak SNDR
   Records of 8192 codes gave peaks that moved by up to 1.9 dB with the noise seed at tt, and
   records of 65536 codes by up to 0.64 dB at ss_hot near 0 dBFS. The model bench finds the best
   level on a grid of 65536-code records and takes the peak on three seeds of 262144 codes,
   which must agree within 0.5 dB.

Model bench too slow for CI
   The model woke once a step, 64 times a sample, and ran about 26,000 codes a second, so the
   model bench took about 190 s a corner and its planted fault as much again. It now wakes once
   a clock edge and runs the eight steps before it in one go, which is exact because the model
   reads only the PWM ports, and they change only on clock edges; with the parameter lookups
   taken out of the loop it runs about 2.4 times as fast, with codes identical bit for bit.

Model bench named model.py
   benches/model.py put the folder benches/ first on the module path, so ``from model import
   run`` found the bench itself. The bench is benches/sndr_peak.py.

Capacitor check failed on 7 of 30 mismatch samples
   The block runs measure C1 from the resistor currents into the virtual ground against the
   voltage across it at 1 kHz, and refused a current more than 1 % off quadrature. In the
   extracted integrator the resistor bodies couple to the output by a few fF, and with the output
   swinging about 10^4 times the virtual ground that current reaches the port sensors: mismatch
   samples read up to 1.4 degrees and a C1 0.7 % apart. The check now allows 2 degrees, which a
   current 5 % resistive still fails.

Loop decks of the block runs took 105 s each
   Every operating point, 61 sweep points among them, ran dynamic gmin stepping at about 1,100
   iterations. Source stepping alone (``.options noopiter gminsteps=0``) reaches the same point
   within 1e-8 V in about 300 iterations, and two three-point sweeps replace the long one.

DAC transient stopped with "timestep too small"
   The DC servo of 1e12 H and 1 F made the DAC driver's transient fail at 1e-18 s. A servo of
   1 H and 1 uF works.

Stage-1 loop gain held near 0 dB up to 1 GHz in mismatch sample 11
   The stage-1 block run of sample 11 (bench mismatch) read a loop gain that stopped falling
   above 70 MHz and stayed within 2 dB of 0 dB up to 1 GHz, so ugb1 came out at 814 MHz and the
   weight error at +1.96 %. The operating point and both injections were sound; the port
   injection's response was rounding. The servo's 1 F capacitors reach 6e9 S at 1 GHz beside
   port conductances of 1e-5 S and less, and a change of 1e-4 in one of them moved the 1 GHz
   point from +1.8 to -42.6 dB. The sample's mismatch only decided where the rounding fell. At
   tt the old stage-3 and stage-4 decks (with bias_b's new park output wired) fell through 0 dB
   2 and 26 times. Every loop deck now sweeps in two bands and drops the servo capacitors to
   1 uF above 1 MHz, where the same change moves no point of stage 1 by more than 0.004 dB. The
   stage-4 deck also runs its lower band at 1 mF, because at 1 F its loop gain between 20 Hz
   and 40 kHz moved by up to 20 dB. At 1 mF that band still moves by up to 5 dB near 4 kHz, at
   about -25 dB, and stays below -8 dB up to 10 kHz. The block runs refuse a loop gain that falls
   through 0 dB more than once or reads above -20 dB at 1 GHz. At tt the loop benches of
   integrators 1 to 3 give the same UGB and phase margin as before within 1e-6, and sample 11
   reads ugb1 = 56.7 MHz (schematic block runs on the extracted integrator 1).

Benches
-------

Known-answer loop deck ran at every corner
   signoff accepts no_corners on a deck bench but still runs the deck at every corner. The row
   loop_crossing takes corners = ["tt"] with its reason instead.

pi in a parameter expression
   ngspice reports "Undefined parameter [pi]" in a .param expression, so the known-answer loop
   deck computes its constants in the control block.

Two runs of one bench on one folder
   Two ``signoff sim`` runs of the same bench at different corners collide on
   build/signoff/adc.sim.BENCH; ``--out`` gives each its own folder.

Block-run capacitor 0.3 % apart between equal decks
   Moving the block decks into plain files changed C1 at tt from 3.3567 to 3.3454 pF, and the
   old deck alone did the same when its vrefp source read {vrefp} in place of 1.5. At 1 kHz the
   servo's 1e12 H and 1 F differ in admittance by about 1e20, more than double precision holds,
   so the imaginary part of the Roff1 current moved by 10 %. The 1 kHz point now runs on its own
   after the servo is softened to 1 mF and 1e6 H, and both decks give 3.3633 pF within 4e-6.

Parameter named last
   ngspice reported "unknown parameter (last)" for a .param last in a source line of the latch
   deck. The ramp's ends are named ramp_start and ramp_end.

DAC pulses short by 0.18 ns, and only for codes above 0
   Through buf_4 at tt the port fell 0.428 ns and rose 0.243 ns after its pwm edges (ss_hot 0.647
   and 0.322, ss_cold 0.695 and 0.337, ff_cold 0.334 and 0.199 ns), since the pull-up, pfet_01v8_lvt
   W 40 L 0.35, loaded buf_4 so that its output rose in 390 ps and fell in 190 ps. Every pulse
   of k1 = 1 to 3 lost that charge and code 0, which has no pulse, did not, so the error depends
   on the code. The model took one mean delay and read the DC codes 0.12 to 0.15 %FS low; with
   both delays it gives H2 at -69 dBc at -6 dBFS where the mean gives -79 dBc. The pull-up is
   now pfet_01v8 W 16 L 0.15, a gate a quarter the size, and the delays lie within 30 ps at
   every corner; the model takes both delays and both edges from the block runs.

Layout of the StrongARM latch
-----------------------------

Contacts read at half their place
   Magic writes a generated cell that lies wholly on its 10 nm grid without a magscale line, in
   10 nm units, and the contact reader took those as 5 nm units. The gate bar of M33 then crossed
   its source strip (inp shorted to clk). The reader scales by the cell's magscale.

Two straps on one short finger
   The straps of a unit sit over its strips at a quarter of their height either side of the
   middle, which leaves no room on fingers of 1 um or less, and a one-finger unit of 0.15 um
   length has its strips 0.44 um apart. Such a unit's source and drain strips go on in metal1
   past the end away from the gate, to straps 0.35 and 0.9 um beyond it.

Metal3 notch between one net's pads
   Where source and drain of M33 and M34 are both clk, the two via2 pads on one stub left a
   notch of 0.14 um (met3.2). The stub is widened to the pads between them.

Stubs crowded out
   With narrow units closer than 2.4 um the stubs of one unit took the places that the next one
   needed, and units with three nets failed to find room. The latch's rows use a gap of 2.0 um,
   a reach of 1 um past each unit and a track pitch of 0.55 um.

Latches on the tap in the bench
   The bench first loaded the clock with five more latches whose inputs sat on the tap, and
   their kick on the 12 kOhm tap moved the trip point by more than 1 mV, so the 1 mV decisions
   failed in the schematic too. Their inputs sit on a quiet source of their own.

Drawn latch three times slower
   The first placement ran the clock, inputs and latch nodes along 90 um tracks side by side
   (on to op 9.9 fF, clk to inp 7.3 fF), and the extracted latch missed 1 mV decisions. With
   its groups reordered so that each net stays local, its tracks 0.15 um wide and op and on
   apart, it still carries 12 to 18 fF of wiring on dp, dn, op and on, and the decision at 1 mV
   takes 21.9 ns at tt against 8.4 ns on the schematic (bench strongarm_alone). Not fixed: the
   row of metal3 stubs to a shared channel is too long for this cell, which needs local wiring.
   In the converter the extracted quantizer settles (quantizer_settle, README's latch table)
   after the logic registers the codes at T/8, 20.3 ns after the sample clock rises, and in the
   replica timer the latch decides late, so w is wrong and the peak SNDR row fails. The dc run at tt with extracted latches still held, because the DAC and the
   output take the same late code. The converter keeps the schematic latch.

Stronger tail breaks the high taps
   A tail of L 2 or 3 in place of 6 brings the drawn latch back to 9.1 to 12.4 ns at tt, but the
   schematic quantizer then misses the 1 mV fall at the 1.05 V taps, because the charge-return
   devices are sized on the trip point of the L 6 tail. The tail stays at L 6.

d_cosim stalls on an output port wider than 32 bits
   With the weight word at 14 bits and the code at 17, the logic's d_cosim wrapper had one
   40-bit output port, and every deck that held it (the converter, the timer bench, the
   logic's own cosim deck) stopped advancing at time zero under Icarus with no message. The
   wrapper now leaves through two ports of 32 and 8 bits, which d_cosim joins in order into
   the same 40 nodes, and the cosim deck runs in 3 s again.

Dither string loading the replica ramp
   With its switch at the vrefp end, the idle 33-unit dither string hung from the ramp with its
   far end open, so its poly capacitance charged with the plates: the replica's charge time
   read 3.56 % above R C at tt against 3 % allowed (1.95 % before the string). The switch
   moved to the ramp end as an nfet, W 20 so that Gd/G stays near 3 1/8, and the idle string
   now hangs from vrefp: 2.14 % at tt.

Regrouping the latch on its channel
   The regenerative devices were gathered at the left end of both rows, and then drawn as a
   core with a channel of its own eleven nets, the output logic beside it on a second channel
   joined on metal3. The wiring on dp, dn, op and on fell only from 12.5 to 18.0 fF to 11.3 to
   16.4 fF, because most of it is the per-unit metal2 straps and the parallel metal3 stubs
   (op to on alone stays at 4.1 fF), not the length of the tracks. Each core drawing also
   missed the 1 mV decisions at tt while the -30 mV step still resolved, an offset of more
   than 1 mV that the old order does not show, so the two halves' wiring is not matched well
   enough. Stubs kept 1 um apart in place of 0.7 um need a gap of 2 um and a reach of 3 um,
   and the longer rows raise dp to 13.9 fF. The old drawing is kept. Not fixed: the core needs
   mirrored devices with their own short metal1 and metal2 straps, not stubs to any channel.

Schematic copies beside a drawn replica
   Once rc_timer was drawn, the timer bench compared the extracted replica's charge time with
   R and C measured on schematic copies of its string and plates, which carry neither its
   wiring nor the metal4-over-metal3 term on its plates: 7.5 % at tt against 3 % allowed, and
   the count rose from 50 to 53, so w read 5.3 % high against w_ref. The bench now measures R
   and C on two more instances of the drawn cell (0.92 % at tt), and N0 was set again at tt
   from the drawn replica's count, 52.71.

Seeds that draw phase and start state spread wider
   With each seed drawing the sine's phase and both integrators' start state, the three
   seeds of the weighted peak at 16 kHz at ss_hot spread over 0.51 dB on 262,144 codes, past
   the bench's 0.5 dB, and the model bench stopped. The seed records are now 524,288 codes.

Weight spread under mismatch
   The weight under mismatch spreads 0.57 % sigma about the nominal, and 2 of 30 samples miss
   the 1 % budget (+1.96 % and -1.23 %), though each sample's two timer latches are chopped
   and its replica lies within 0.17 % of nominal. The quantizer-1 threshold span correlates
   only 0.22 with the error, so the cause is not traced. Not fixed; listed as pending.

Command benches that left out the timer's new cells
   After the timer's latches moved behind choppers and inverters, make sim stopped in the
   timer's block run with "unknown subckt" for the chopper's inverter, because the model_sine
   and sine_second benches still listed the cells of the earlier timer, and signoff supplies
   only the cells a command bench lists. Both now list chopper and sky130_fd_sc_hd__inv_2.

dc records stopped at 20 minutes in CI
   Beside adc4 in a clean-clone CI run, each whole-converter record of the dc bench ran past
   the 20 minutes of wall time that its ngspice run allowed, at every corner, though the tt
   plus record takes 3.6 minutes alone with the same environment. The bench's limit in
   signoff/adc.toml had been raised to 120 minutes, but the record's own limit of 20 minutes
   still stopped it. Each record now has 50 minutes, within the bench's 120.

Fourth-order mode
-----------------

Inter-pair weight that leaves e2 at the R C extremes
   On the exact period map, a constant inter-pair weight c = K w^2 left the e2 leak 1 dB below the
   fourth-order floor at R C x 1.31 and 7 dB above it at x 0.74. Integrator 3 integrates the mean
   of v2, which holds half of stage 2's step, a term in (1/(R C))^2 that its resistors cannot
   follow. The inter-pair path now carries 1 + (B w - 1)(1 - z^-1), which puts the leak 17 to
   22 dB below the floor (model/fourth.py).

e1 leak at the R C extremes
   With the first-order filter on the inter-pair path, the in-band e1 leak was only 3.0 dB below
   the fourth-order floor at R C x 0.74 and 9.8 dB below it at x 1.31, where 10 dB is needed at
   both. Integrator 3 integrates half of stage 2's step, which apart from its e2 part follows
   d2, and the first-order filter takes only the e2 part. The combiner now adds eps d2[n-1] to
   y34, with eps = E (1 - w/w_tt) and E = 0.300, in model/combiner4.py and rtl/combiner4.sv.
   On the linear transfer of the period map this puts e1 22.2 and 27.6 dB below the floor and
   e2 12.8 and 17.6 dB below it (model/fourth.py).

Cubic term of k1 in integrator 3
   v1(t) is linear in time, v2(t) quadratic, so integrator 3 sees k1/8 + k1^3/384 of each DAC1
   pulse and not a linear function of k1. No resistor removes the cubic part (about 0.015 code at
   integrator 3's input), which cost 6 dB at 63.8 kHz in order 4. The combiner now subtracts a
   four-entry table on k1 through (1 - z^-1)^2, scaled by w.

Weight flips through the inter-pair weight
   A weight that flips by 1 % every 12 samples, with every coefficient of the combiner following
   it, leaves 48.6 dB at tt and 38.8 dB at ss_hot in order 4, where H' alone following the flip
   leaves 64.0 dB at tt. c = K w^2 moves by 2 % at each flip and multiplies pair B's
   (1 - z^-1)^4 e4, which lies out of band until the flip mixes it in. The logic moves w by one
   LSB every 2048 samples, which costs at most 0.4 dB in the one-step column (model/fourth.py).

Integrator 4 crossing at 30 MHz
   The first opamp_b, a third of opamp in every width with a third of its Miller capacitor,
   read 29.9 MHz and 75 degrees in integrator4_loop at tt on the first-cut values (resistors ten
   times those of integrator 2, C4 = 0.51 pF). The kit's res_high_po model puts half of each
   resistor's area and edge capacitance at each end, so 21 MOhm at 0.35 um put about 1.5 pF on
   vg, and the 40 MOhm of the proof's values put 2.8 pF there against C4 of 1 pF. A smaller
   Miller capacitor alone lifted the crossing to 46 MHz but left 49 degrees. The output pair now
   has 20 replica units, the Miller capacitor is 0.40 pF and the nulling resistor about 16 kOhm,
   which give 55.1 MHz and 69.5 degrees at tt and at least 40.8 MHz and 57.5 degrees in both
   integrators at every corner. Every resistor of pair B above 200 kOhm is 0.35 um wide, where
   the capacitance per ohm is least.

Integrator 3 phase margin of 53 degrees
   One amplifier serves both integrators, and integrator 3 has the lighter virtual ground
   (20 MOhm in place of 40), so at the Miller capacitor that suited integrator 4 it crossed at
   72.7 MHz with 53.2 degrees at tt. Rd3 is now 1 um wide like Ra3, which also matches the ratio
   that sets s3, and the Miller capacitor grew from 0.30 to 0.40 pF: 64.4 MHz and 59.6 degrees.

Pair B at 0.42 mW
   With 30 output units pair B drew 217 uA from its supply at tt in bench pair_b_off, 0.42 mW
   with its dac rails, over the 0.35 mW budget. Twenty units cost under 2 MHz of crossing and
   give 0.335 mW.

Pair B drew 15 uA parked
   The first pair_b_off deck kept its pwm pulses running while pair B was parked, and each
   edge of the four dac drivers charged their loads from the dac rails (7.4 uA from vrefp).
   The logic holds pwm2n, pwm3, pwm3n and pwm4 still while pairboff is high, and the deck now
   does the same: 4.15 uA at tt and at most 5.24 uA at every corner. The latch clock of pair B
   is gated by pairboff in modulator4 for the same reason.

Loop bench railed integrator 4
   The first integrator4_loop tied the pair-B copies of dac1c and dac2c straight to their
   static drivers. Their resistors then carried 0.35 uA into integrator 3's virtual ground,
   which the servo balanced with out3 at 0.59 V, and out4 went to the rail, so no crossing was
   found. Every dac port of integrators 3 and 4 now reaches its driver through the servo.

Pair B ran to the rails at release
   In a transient of adc4 at tt (order 4 from reset, half-scale input), pair B sat near 1.0 V
   while parked, because its amplifiers were off and each output followed the resistor network
   at its virtual ground. When pairboff fell, the park switches opened while the bias was still
   starting, and integrator 3 went to 0 V and integrator 4 to 1.8 V within 0.5 us. Integrator 3
   came back after 30 samples and integrator 4 after 40, past the 32 of the mode change. bias_b
   now drives park itself and lets the switches go about 0.5 us after its current is up.

Verilator stopped on the model's port table
   The first two-pair model looked each driver up by name inside the loop that connects the
   integrators' inputs, and Verilator 5.046 stopped with an internal error while scheduling it.
   A small function, connect, now takes the column, the driver and its name, so that no string
   lookup sits inline in that loop, and the port arrays are sized to the largest integrator
   (seven inputs).

DAC2c charged its resistors in order 2
   pwm2_n first followed pair A's code in both orders. In order 2 the DAC2c driver then
   switched every period into integrator 3's parked resistors and drew current from the dac
   rails. The logic holds pwm2_n high while pair_b_off is high, and modulator4 gates it with
   park as well, since park falls about 0.5 us after pair_b_off.

Pair B drew current after order 4 fell
   In the first dc4 record at tt the supply power rose from 1.13 to 1.33 mW over the 20
   samples of order 2 that followed order 4, above the power of order 4 itself. With bias_b
   powered down, the mirrors of opamp_b stopped but its output gates gp and gn kept their
   running levels and drifted, so both output devices conducted. The pair_b_off deck powered
   pair B down only from power-up, where those gates start at 0 V, and read 4.15 uA. opamp_b
   now has a pd input that holds gp and vbp at vdd and gn and vbn at vss, and the deck powers
   pair B down a second time after it has run: 2.70 uA from power-up and 2.71 uA after running.

Pair B's output-range sweeps did not converge
   The block runs of stages 3 and 4 swept a port into each output limit, as those of stages 1
   and 2 do. At ss_cold the operating point failed at the first low point of stage 3 and at
   1.4 V of stage 4's high sweep, with source stepping and with gmin stepping, and a sweep
   stepped out from the linear region took over ten minutes on one side. Where the sweeps did
   converge, the outputs of opamp_b sat within 0.34 mV of ground and 0.5 mV of the supply. The
   model now clips pair B at the rails, and the decks no longer sweep.
