# strongarm units: name, device, finger width, length, fingers, drain, gate, source.
# A group is its guard ring's net, the unit order and the units. The input pair and its
# charge-return copies share one common-centroid row (two-finger devices drawn as two
# one-finger units), and each cross-coupled pair is interdigitated, all between dummies.
set nmos_groups {
    {vss {Q K M G S R P N} {
        P {M12 nfet_01v8 0.5 0.15 1 opb op vss}
        N {M14 nfet_01v8 0.5 0.15 1 onb on vss}
        S {M16 nfet_01v8 0.5 0.15 1 setn opb vss}
        R {M18 nfet_01v8 0.5 0.15 1 resetn onb vss}
        Q {M21 nfet_01v8 1 0.15 1 q setn nq}
        K {M22 nfet_01v8 1 0.15 1 nq qb vss}
        M {M25 nfet_01v8 1 0.15 1 qb resetn nqb}
        G {M26 nfet_01v8 1 0.15 1 nqb q vss}}}
    {vss {D A B D} {
        A {M3 nfet_01v8 2 0.15 1 op on dp}
        B {M4 nfet_01v8 2 0.15 1 on op dn}
        D {DX nfet_01v8 2 0.15 1 vss vss vss}}}
    {vss {D E A B F F B A E D} {
        A {M1 nfet_01v8_lvt 3 0.5 1 dp inp tail}
        B {M2 nfet_01v8_lvt 3 0.5 1 dn inn tail}
        E {M27 nfet_01v8_lvt 3 0.5 1 kd inp kd}
        F {M28 nfet_01v8_lvt 3 0.5 1 kd inn kd}
        D {DN nfet_01v8_lvt 3 0.5 1 vss vss vss}}}
    {vss {C T E} {
        T {M0 nfet_01v8 0.42 6 1 tail clk vss}
        C {M33 nfet_01v8_lvt 0.55 0.5 1 clk inp clk}
        E {M34 nfet_01v8_lvt 0.55 0.5 1 clk inn clk}}}
    {vss {H L} {
        H {M31 nfet_01v8 1 0.15 1 kd setn kx}
        L {M32 nfet_01v8 1 0.15 1 kx resetn vss}}}
}
set pmos_groups {
    {vdd {Q K M G S R P N} {
        P {M11 pfet_01v8 1 0.15 1 opb op vdd}
        N {M13 pfet_01v8 1 0.15 1 onb on vdd}
        S {M15 pfet_01v8 1 0.15 1 setn opb vdd}
        R {M17 pfet_01v8 1 0.15 1 resetn onb vdd}
        Q {M19 pfet_01v8 1 0.15 1 q setn vdd}
        K {M20 pfet_01v8 1 0.15 1 q qb vdd}
        M {M23 pfet_01v8 1 0.15 1 qb resetn vdd}
        G {M24 pfet_01v8 1 0.15 1 qb q vdd}}}
    {vdd {D A B D} {
        A {M5 pfet_01v8 2 0.15 1 op on vdd}
        B {M6 pfet_01v8 2 0.15 1 on op vdd}
        D {DP pfet_01v8 2 0.15 1 vdd vdd vdd}}}
    {vdd {C A B D} {
        A {M7 pfet_01v8 1 0.15 1 op clk vdd}
        B {M8 pfet_01v8 1 0.15 1 on clk vdd}
        C {M9 pfet_01v8 1 0.15 1 dp clk vdd}
        D {M10 pfet_01v8 1 0.15 1 dn clk vdd}}}
    {vdd {H L} {
        H {M29 pfet_01v8 0.42 4 1 kd setn vdd}
        L {M30 pfet_01v8 0.42 4 1 kd resetn vdd}}}
}

# channel tracks in this order from the nmos side: each input between its own drain and
# the tail, the clock between the two latch nodes, outputs and logic nets well away
set channel_nets {dp inp tail inn dn kd op clk on opb onb setn resetn q qb nq nqb kx}

source [file join [file dirname [info script]] draw.tcl]
set top strongarm

if {[catch {
    cellname rename (UNNAMED) strongarm
    load strongarm
    set stubs {}
    set count 0

    draw_rows 0 $nmos_groups $pmos_groups $channel_nets {gap 160 reach 300 pitch 110}
    set right [expr {max($row_end(n), $row_end(p))}]
    draw_channel 0 -500 -500 $right 30
    draw_pins 0 {clk inp inn q qb}

    save strongarm
    gds write strongarm
} message]} {
    puts stderr "strongarm.tcl: $message"
    exit 1
}
quit -noprompt
