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
