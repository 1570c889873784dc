set unit_length 15.82

# opamp1 units: name, device, finger width, length, fingers, drain, gate, source.
# A group is its guard ring's net, the unit order and the units; pair and load are
# common-centroid (ABBA BAAB) between dummies, the mirrors ABBA.
set nmos_groups {
    {vss {T} {
        T {M5 nfet_01v8_lvt 8 2 24 tail ibias vss}}}
    {vss {E F D A B B A B A A B D F E} {
        A {M1 nfet_01v8_lvt 8 0.5 10 n1 vg tail}
        B {M2 nfet_01v8_lvt 8 0.5 10 n2 vcm tail}
        D {DN nfet_01v8_lvt 8 0.5 2 vss vss vss}
        E {M1C nfet_01v8_lvt 4 0.5 3 nd vbn n1}
        F {M2C nfet_01v8_lvt 4 0.5 3 gp vbn n2}}}
    {vss {T R A B B A R} {
        T {M7 nfet_01v8_lvt 8 2 1 vbp ibias vss}
        R {M0 nfet_01v8_lvt 8 2 1 ibias ibias vss}
        A {M6 nfet_01v8_lvt 6 6 3 n6 ibias vss}
        B {M9 nfet_01v8_lvt 6 6 3 gn ibias vss}}}
    {vss {C P Q K} {
        C {M6C nfet_01v8_lvt 4 0.5 2 pb vbn n6}
        P {MBN1 nfet_01v8_lvt 4 1 1 sn sn vss}
        Q {MBN2 nfet_01v8_lvt 4 1 1 vbn vbn sn}
        K {MCN nfet_01v8_lvt 4 1 1 gp vbn gn}}}
    {vss {N} {
        N {MN nfet_01v8_lvt 5 1 16 out gn vss}}}
    {vss {Z} {
        Z {RZ res_high_po_1p41 1.41 5.64 1 gp {} cz}}}
}
set pmos_groups {
    {vdd {S T} {
        S {MS1 pfet_01v8 0.42 15 1 nstart vss vdd}
        T {MS2 pfet_01v8 0.42 15 1 vbn vss nstart}}}
    {vdd {D A B B A B A A B D} {
        A {M3 pfet_01v8_lvt 6 1.5 6 nd nd vdd}
        B {M4 pfet_01v8_lvt 6 1.5 6 gp nd vdd}
        D {DP pfet_01v8_lvt 6 1.5 2 vdd vdd vdd}}}
    {vdd {T A B B A S} {
        T {M10 pfet_01v8_lvt 8 2 1 vbn pb vdd}
        A {MPB pfet_01v8_lvt 8 6 3 pb pb vdd}
        B {M8 pfet_01v8_lvt 8 6 3 gp pb vdd}
        S {MBP1 pfet_01v8_lvt 8 1 1 sp sp vdd}}}
    {gp {C} {
        C {MCP pfet_01v8_lvt 8 1 1 gn vbp gp}}}
    {sp {C} {
        C {MBP2 pfet_01v8_lvt 8 1 1 vbp vbp sp}}}
    {vdd {P} {
        P {MP pfet_01v8_lvt 8 1 20 out gp vdd}}}
}

# capacitors: name, side, top plate, bottom plate
set capacitors {
    {C1 40 vg out}
    {CC 48 cz out}
}

# resistor rows: units of roff1, rd1 and rin in each row, one dummy at each end
set row_counts {{50 12 12} {50 13 11}}

source [file join [file dirname [info script]] draw.tcl]
set top integrator1

if {[catch {
    cellname rename (UNNAMED) integrator1
    load integrator1
    set stubs {}
    set count 0

    # opamp1 rows and channel
    set opamp_x 0
    draw_rows $opamp_x $nmos_groups $pmos_groups {vg out}
    set opamp_end [expr {max($row_end(n), $row_end(p))}]

    # resistor rows below the opamp, ports at the first row's start, vg at the last row's end
    resistor_rows $opamp_x $row_counts {0.5 0.25 0.75}
    set vg_ends {}
    foreach kind {0 1 2} name {vrefn dac vin} {
        lassign $chain_end(0,$kind) sx sy
        set port_x [expr {$ring_left - 1200}]
        hwire metal1 $sx $port_x $sy
        pin $name metal1 $port_x $sy
        lassign $chain_end([expr {[llength $row_counts] - 1}],$kind) - - ex ey
        set vg_column [expr {$ring_left - 900}]
        hwire metal1 $ex $vg_column $ey
        via 1 $vg_column $ey
        lappend vg_ends $ey
    }
    vwire metal2 $vg_column [tcl::mathfunc::min {*}$vg_ends] [tcl::mathfunc::max {*}$vg_ends]
    set top_end [tcl::mathfunc::max {*}$vg_ends]
    lassign [riser $vg_column $vg_column $vg_column $top_end 1] - low
    lassign [riser [expr {$vg_column - 400}] $vg_column $vg_column [dict get $track_y vg] -1] x high
    vwire metal4 $x $low $high 300
    if {$x != $vg_column} { hwire metal4 $x $vg_column $low 300 }
    dict lappend extent vg $x

    draw_capacitors [expr {$ring_right + 1200}] $capacitors

    draw_channel $opamp_x [expr {$ring_left - 200}] [expr {$opamp_x - 500}] $opamp_end
    draw_pins $opamp_x {vcm ibias out vg}

    save integrator1
    gds write integrator1
} message]} {
    puts stderr "integrator1.tcl: $message"
    exit 1
}
quit -noprompt
