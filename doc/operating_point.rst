Amplifier operating points
==========================

The converter has two amplifier cells of one topology. ``opamp`` serves the second integrator,
and ``opamp1``, sized for a low input offset, serves the first. Every PMOS of both is
pfet_01v8_lvt, since a pfet_01v8 mirror leaves the class-AB control no room at 1.62 V and -20 C.
The tables hold the figures of bench ``opamp_op`` (each amplifier as a follower at vcm, loaded
by 80 kOhm to vcm and 90 fF, its ibias fed by the bias cell) from
``signoff sim signoff/adc.toml opamp_op --corner C --schematic``, with the start-up trickle of the
vbn stack in place.

Second-integrator amplifier (opamp)
-----------------------------------

=========================================  ========  ========  ========
Figure                                     tt        ss_cold   ss_hot
=========================================  ========  ========  ========
Supply current (uA)                        127.7     86.1      115.4
Bias input current (uA)                    10.09     7.60      9.47
Output stage quiescent current (uA)        58.2      34.9      50.3
Output (V)                                 0.9000    0.9001    0.9001
Systematic offset (mV)                     -0.02     0.14      0.06
Class-AB control, V(gp) - V(gn) (V)        0.626     0.308     0.480
vbp (V)                                    0.590     0.155     0.440
vbn (V)                                    1.212     1.273     1.188
Least Vds - Vdsat of any device (mV)       169       83        135
Output high with 80 kOhm load (V)          1.748     1.587     1.568
Output low with 80 kOhm load (V)           0.016     0.011     0.022
=========================================  ========  ========  ========

The tightest margin is at ss_cold, where the NMOS stack sink M7 keeps 83 mV above saturation
because vbp sits at 0.155 V. The output range stays well beyond vcm +/- 0.5 V at 1.62 V.

First-integrator amplifier (opamp1)
-----------------------------------

The offset of the first amplifier reaches the converter input about 2.15 times, while the offset
of the second cancels at DC in the combiner, so only opamp1 is sized for matching. Its input
pair runs in weak inversion, where its gm per current is highest, and the tail current is three
times that of opamp, so the mirror load and the class-AB bias sources refer a small error to the
input. The Miller capacitor grows with gm1 to hold the unity-gain frequency in the integrator,
and the nulling resistor places its zero below the crossing, where it returns the phase lost to
the mirror pole of the long load. The larger output stage keeps the second pole clear of the
crossing.

==========  ===================  =========  ==========  ============================================
Device      W / L / nf (um)      Type       tt (uA)     Reason
==========  ===================  =========  ==========  ============================================
M1, M2      320 / 0.5 / 40       nfet lvt   59.2        vth sigma 0.43 mV each, common-centroid
M1C, M2C    24 / 0.5 / 6         nfet lvt   59.2        cascodes on vbn, scaled with the tail
M3, M4      144 / 1.5 / 24       pfet lvt   59.2        load at the Vsg of MP, so gp sits at nd
M5          192 / 2 / 24         nfet lvt   118.4       tail, 12 times the 10 uA of M0
M6, M9      36 / 6 / 6           nfet lvt   10.0        class-AB bias sink and its reference
MPB, M8     48 / 6 / 6           pfet lvt   10.0        class-AB bias source into gp and its mirror
MP          160 / 1 / 20         pfet lvt   128.2       20 units of the MBP1 replica
MN          80 / 1 / 16          nfet lvt   128.2       20 units of the MBN1 replica
RZ          1.41 / 5.64          res_high               nulling resistor, about 1.4 kOhm
CC          48 x 48              MIM                    Miller capacitor, 4.6 pF
==========  ===================  =========  ==========  ============================================

M0, M6C, M7, M10, the floating pair MCP and MCN, their replicas and the start-up devices are
those of opamp. M6 and M9 are longer than M0, so they carry 10.0 uA at W / L = 6, and M6 matches
M9 as before.

=========================================  ========  ========  ========
Figure                                     tt        ss_cold   ss_hot
=========================================  ========  ========  ========
Supply current (uA)                        277.7     184.5     252.2
Bias input current (uA)                    10.09     7.60      9.47
Tail current (uA)                          118.4     87.8      112.0
Output stage quiescent current (uA)        128.2     73.2      111.0
Output (V)                                 0.8999    0.9000    0.8999
Systematic offset (mV)                     -0.07     0.03      -0.09
Class-AB control, V(gp) - V(gn) (V)        0.610     0.302     0.463
vbp (V)                                    0.590     0.155     0.440
vbn (V)                                    1.224     1.282     1.203
Least Vds - Vdsat of any device (mV)       122       83        79
Output high with 80 kOhm load (V)          1.782     1.609     1.599
Output low with 80 kOhm load (V)           0.002     0.002     0.003
=========================================  ========  ========  ========

The least margin at tt and ss_hot belongs to the input pair (M2), whose drain sits one cascode
Vgs below vbn. At ss_cold it is M7, as in opamp.

Offset and loop
~~~~~~~~~~~~~~~

A gate-shift sensitivity run on the schematic at tt (a scratch deck of opamp1 as a follower,
not kept in the project) put the input offset sigma at 0.78 mV: 0.61 mV from the pair, 0.48 mV
from the mirror load and under 0.1 mV from the class-AB bias sources and the cascodes. Bench
``mismatch`` measures the offset through the ports of integrator1 (``signoff sim
signoff/adc.toml mismatch --corner tt --samples 30``, seeds 1 to 30, with integrator1 from its
extracted layout):

===========================================  =========
Figure                                       Value
===========================================  =========
Offset sigma (mV)                            0.86
Offset mean (mV)                             0.13
Largest offset, seed 4 (mV)                  2.31
Largest stage-1 static error, seed 4 (%FS)   0.68
===========================================  =========

The loop rows of bench ``integrator1_loop`` come from ``signoff sim signoff/adc.toml
integrator1_loop --corner C``, with ``--schematic`` for the schematic and without it for the
extracted layout of integrator1.

==============================  ========  ========  ========  ========
Figure                          tt        ss_hot    ss_cold   ff_cold
==============================  ========  ========  ========  ========
UGB, schematic (MHz)            65.0      51.0      52.2      81.8
Phase margin, schematic (deg)   78.9      82.6      83.8      75.8
DC gain, schematic (dB)         78.7      77.4      77.5      79.5
UGB, extracted (MHz)            59.6      46.5      47.4      75.3
Phase margin, extracted (deg)   76.3      80.3      80.8      73.0
DC gain, extracted (dB)         78.7      77.4      77.5      79.5
==============================  ========  ========  ========  ========

The loop gain falls at about 15 dB per decade between the nulling zero and the crossing (tt,
schematic), so a change of 1 dB in the loop gain moves the unity-gain frequency by about 17 %. A larger load at
the virtual ground lowers the crossing and raises the phase margin.

Pair-B amplifier (opamp_b)
--------------------------

Integrators 3 and 4 of the fourth-order mode share one cell, ``opamp_b``, which is the topology
of ``opamp`` at a third of its width in every device but the output pair, fed with a third of the
bias current from ``bias_b``. Each node therefore sits where it does in ``opamp``. The resistors of
pair B are ten to a hundred times those of pair A and are drawn 0.35 um wide, but their edge
capacitance, which the kit's model puts half at each end, still loads each virtual ground with
1.4 to 2.8 pF against C3 and C4 of 1 pF. The output pair therefore has 20 replica units in place
of 10, the Miller capacitor is 0.40 pF (14 x 14 um) and the nulling resistor about 16 kOhm, which
places its zero below the crossing in both integrators.

The table holds the figures of bench ``opamp_b_op`` (the amplifier as a follower at vcm, loaded
by 163 kOhm to vcm and 90 fF, its ibias fed by ``bias_b``) from ``signoff sim signoff/adc4.toml
opamp_b_op --corner C``, schematic.

=========================================  ========  ========  ========
Figure                                     tt        ss_cold   ss_hot
=========================================  ========  ========  ========
Supply current (uA)                        72.0      48.9      63.4
Bias input current (uA)                    3.53      2.79      3.40
Output stage quiescent current (uA)        47.3      29.9      39.8
Output (V)                                 0.8997    0.8999    0.8999
Systematic offset (mV)                     -0.33     -0.11     -0.15
Class-AB control, V(gp) - V(gn) (V)        0.594     0.278     0.454
vbp (V)                                    0.644     0.197     0.485
vbn (V)                                    1.270     1.333     1.248
Least Vds - Vdsat of any device (mV)       160       110       127
Output high with 163 kOhm load (V)         1.739     1.583     1.561
Output low with 163 kOhm load (V)          0.020     0.011     0.026
=========================================  ========  ========  ========

The least margin belongs to the tail M5 at tt and to the NMOS stack source M10 at ss_cold and
ss_hot. The bias cell gives 3.53 uA at tt, 0.35 of the 10.09 uA of ``bias``, because its R1 of
L = 60 um ends up a little below three times the 20 um of ``bias`` once the contacts are counted.

The loop rows come from ``signoff sim signoff/adc4.toml integrator3_loop --corner C`` and the
same for ``integrator4_loop`` (schematic, every load in place: pair A driving v1 and v2, the
resistor networks with their dac drivers, quantizers 3 and 4, and ``bias_b``).

==================================  ========  ========  ========  ========
Figure                              tt        ss_hot    ss_cold   ff_cold
==================================  ========  ========  ========  ========
Integrator 3 UGB (MHz)              64.4      53.3      52.7      79.6
Integrator 3 phase margin (deg)     59.6      57.5      72.6      59.7
Amplifier 3 DC gain (dB)            67.7      67.4      67.2      67.8
Integrator 4 UGB (MHz)              55.1      45.4      40.8      69.2
Integrator 4 phase margin (deg)     69.5      68.6      87.7      67.8
Amplifier 4 DC gain (dB)            69.7      69.4      69.3      69.8
==================================  ========  ========  ========  ========

The row for integrator 3 asks for 45 MHz. Its loss G3/(C3 wu) (9.5 uS, 1.007 pF) is then 3.4 %,
which is the loss of integrator 1 (23.7 uS, 3.22 pF) at its own row of 35 MHz. Integrator 4 keeps
the specification's 35 MHz, because its loss moves only a4 and s4, whose errors reach the output
shaped to fourth order. Near the crossing of integrator 4 the loop gain falls at only 7 dB per
decade, so its crossing moves far for a small change of gain (40.8 MHz and 88 degrees at
ss_cold).

Pair B powered down
~~~~~~~~~~~~~~~~~~~

With pd high, ``bias_b`` lifts pgate to vdd, holds its core and start-up off and pulls both
current outputs to vss, so the mirrors of each ``opamp_b`` stop. The same pd reaches each
``opamp_b``, which holds gp and vbp at vdd and gn and vbn at vss, so the output devices stay
off whatever levels their gates held while running (the 0.2 uA start-up trickle of the vbn
stack goes to vss). Its park output drives the switch across
C3 and C4. park rises with pd, and falls once a third mirror output of the core has charged a
2 pF plate to the threshold of an inverter, about 0.5 us after the current is up, so each
integrator restarts from vcm as a follower with its amplifier running. Bench ``pair_b_off`` (``signoff sim signoff/adc4.toml pair_b_off
--corner C``, schematic) runs pair B on its own supply and dac rails: parked for 2 us, then for
5 us with the bias, the latch clock and codes 1 and 2 on alternate periods, the integrators
still parked because an open integrator drifts to a rail without the logic, and then parked
again. The parked current is the larger of the microsecond before release and the microsecond
from 2 us after the second power-down. The logic holds pwm2n high while pairboff is high, and
modulator4 passes it through an OR gate with park on its way to the DAC2c driver
(``spice/modulator4.spice``), which holds the driver until park falls. The deck drives pwm2n
with codes all the same, so that its gate alone holds DAC2c, and gates pwm3, pwm3n and pwm4
with pd as the logic does. The latch clock of pair B passes a gate on park as well.

==============================================  ========  ========  ========  ========
Figure                                          tt        ss_hot    ss_cold   ff_cold
==============================================  ========  ========  ========  ========
Current parked, supply and dac rails (uA)       2.71      2.16      2.24      3.54
Power running, supply and dac rails (mW)        0.343     0.267     0.223     0.458
Supply current running (uA)                     169.4     151.1     118.3     200.3
==============================================  ========  ========  ========  ========

Of the parked current at tt, 1.14 uA comes from vrefp and 0.82 uA returns to vrefn through the
resistors that join the dac outputs, the pair-A nodes and vrefn at each parked virtual ground,
and 0.74 uA comes from the supply. The parked current after running lies within 0.02 uA of the
current from power-up at every corner. The running power is judged
at tt only.
