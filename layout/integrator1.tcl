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

proc interleave {counts phases} {
    set total [tcl::mathop::+ {*}$counts]
    set items {}
    foreach count $counts phase $phases kind {o d i} {
        for {set k 0} {$k < $count} {incr k} {
            lappend items [list [expr {($k + $phase) * $total / double($count)}] $kind]
        }
    }
    return [lmap item [lsort -real -index 0 $items] {lindex $item 1}]
}

if {[catch {
    cellname rename (UNNAMED) integrator1
    load integrator1
    set stubs {}
    set count 0

    # opamp1 rows and channel
    set opamp_x 0
    draw_rows $opamp_x $nmos_groups $pmos_groups {vg out}
    set opamp_end [expr {max($row_end(n), $row_end(p))}]

    # resistor rows below the opamp, chains left to right on even rows
    set unit_pitch 378
    set row_pitch 5100
    set units [expr {[tcl::mathop::+ {*}[lindex $row_counts 0]] + 2}]
    set res_x [expr {$opamp_x - 323 + ($units - 1) * $unit_pitch / 2}]
    set ring_left [expr {$res_x - ($units - 1) * $unit_pitch / 2 - 277}]
    set ring_right [expr {$res_x + ($units - 1) * $unit_pitch / 2 + 277}]
    set row_count [llength $row_counts]
    set res_y [expr {-3100 - ($row_count - 1) * $row_pitch}]
    set kinds {o d i}
    set ring_tap [free_x [expr {$ring_left - 200}] [expr {$ring_left - 60}] $ring_left $res_y $rail_y(n)]
    stub $ring_tap $res_y $rail_y(n)
    for {set line 0} {$line < $row_count} {incr line} {
        set yc [expr {$res_y + $line * $row_pitch}]
        place rrow$line sky130_fd_pr__res_high_po_1p41 $res_x $yc \
            w 1.41 l $unit_length nx $units guard 1 viagl 100 viagr 100
        set pattern [concat x [interleave [lindex $row_counts $line] {0.5 0.25 0.75}] x]
        if {$line % 2} { set pattern [lreverse $pattern] }

        # shorted dummies on the ring, the ring on the rail
        foreach position [list 0 [expr {$units - 1}]] edge [list $ring_left $ring_right] {
            set x [expr {$res_x + (2 * $position - $units + 1) * $unit_pitch / 2}]
            foreach side {1 -1} {
                rect metal1 $edge [expr {$yc + $side * 1555}] $x [expr {$yc + $side * 1976}]
            }
        }
        rect metal1 [expr {$ring_tap - 40}] [expr {$yc - 60}] [expr {$ring_left + 46}] [expr {$yc + 60}]
        via 1 $ring_tap $yc
        via 2 $ring_tap $yc

        foreach kind $kinds track {0 1 2} {
            set xs {}
            for {set position 0} {$position < $units} {incr position} {
                if {[lindex $pattern $position] eq $kind} {
                    lappend xs [expr {$res_x + (2 * $position - $units + 1) * $unit_pitch / 2}]
                }
            }
            if {$line % 2} { set xs [lreverse $xs] }
            set side -1
            set previous {}
            foreach x $xs {
                foreach s [list $side [expr {-$side}]] {
                    set ty [expr {$yc + $s * (2230 + 120 * $track)}]
                    via 1 $x [expr {$yc + $s * 1766}]
                    vwire metal2 $x [expr {$yc + $s * 1766}] $ty
                    via 1 $x $ty
                }
                if {$previous ne {}} {
                    hwire metal1 $previous $x [expr {$yc + $side * (2230 + 120 * $track)}]
                }
                set previous $x
                set side [expr {-$side}]
            }
            set chain_end($line,$kind) [list [lindex $xs 0] [expr {$yc - (2230 + 120 * $track)}] \
                [lindex $xs end] [expr {$yc + $side * (2230 + 120 * $track)}]]
        }
    }

    # rows joined at alternate ends, ports at the first row's start, vg at the last row's end
    set vg_ends {}
    foreach kind $kinds track {0 1 2} name {vrefn dac vin} {
        for {set line 0} {$line < $row_count - 1} {incr line} {
            lassign $chain_end($line,$kind) - - ex ey
            lassign $chain_end([expr {$line + 1}],$kind) nx ny
            if {$line % 2} {
                set column [expr {$ring_left - 300 - 160 * $track}]
            } else {
                set column [expr {$ring_right + 300 + 160 * $track}]
            }
            hwire metal1 $ex $column $ey
            hwire metal1 $nx $column $ny
            via 1 $column $ey
            via 1 $column $ny
            vwire metal2 $column $ey $ny
        }
        lassign $chain_end(0,$kind) sx sy
        set port_x [expr {$ring_left - 1200}]
        hwire metal1 $sx $port_x $sy
        pin $name metal1 $port_x $sy
        lassign $chain_end([expr {$row_count - 1}],$kind) - - ex ey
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

    # capacitors beside the resistor rows, both plates reached on metal4 from the channel;
    # the bottom plate through the generator's via3 strip on its right side
    set cap_x [expr {$ring_right + 1200}]
    foreach capacitor $capacitors {
        lassign $capacitor name side top_net bottom_net
        set half [expr {$side * 100}]
        set cx [expr {$cap_x + $half + 40}]
        set cy [expr {-300 - $half - 40}]
        place [string tolower $name] sky130_fd_pr__cap_mim_m3_1 $cx $cy w $side l $side wmax $side lmax $side
        lassign [riser [expr {$cx - $half + 400}] $cx [expr {$cx - $half / 2}] [dict get $track_y $top_net] -1] tx ty
        vwire metal4 $tx $ty [expr {$cy + $half - 200}] 400
        dict lappend extent $top_net $tx
        set strip [expr {$cx + $half + 134}]
        lassign [riser [expr {$cx + 1000}] $strip $strip [dict get $track_y $bottom_net] -1] bx by
        set jog [expr {$cy + $half + 500}]
        vwire metal4 $bx $by $jog 300
        hwire metal4 $bx $strip $jog 300
        vwire metal4 $strip $jog [expr {$cy + $half - 200}] 80
        dict lappend extent $bottom_net $bx
        set cap_x [expr {$cx + $half + 1000}]
    }

    draw_channel $opamp_x [expr {$ring_left - 200}] [expr {$opamp_x - 500}] $opamp_end
    draw_pins $opamp_x {vcm ibias out vg}

    save integrator1
    gds write integrator1
} message]} {
    puts stderr "integrator1.tcl: $message"
    exit 1
}
quit -noprompt
