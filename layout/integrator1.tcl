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

# internal units of 5 nm throughout
proc rect {layer x1 y1 x2 y2} {
    box values [expr {min($x1, $x2)}]i [expr {min($y1, $y2)}]i [expr {max($x1, $x2)}]i [expr {max($y1, $y2)}]i
    paint $layer
}

proc via {level x y} {
    set half [dict get {1 26 2 28 3 32} $level]
    box values [expr {$x - $half}]i [expr {$y - $half}]i [expr {$x + $half}]i [expr {$y + $half}]i
    sky130::via${level}_draw
}

proc hwire {layer x1 x2 y {width 60}} {
    rect $layer [expr {min($x1, $x2) - 40}] [expr {$y - $width / 2}] [expr {max($x1, $x2) + 40}] [expr {$y + $width / 2}]
}

proc vwire {layer x y1 y2 {width 60}} {
    rect $layer [expr {$x - $width / 2}] [expr {min($y1, $y2) - 40}] [expr {$x + $width / 2}] [expr {max($y1, $y2) + 40}]
}

proc pin {name layer x y} {
    box values ${x}i ${y}i ${x}i ${y}i
    label $name c $layer
    port make
}

# instance with its origin at x y; returns its box relative to the origin
proc place {name device x y args} {
    box values 0 0 0 0
    magic::gencell sky130::$device $name {*}$args
    set def [instance list celldef $name]
    load $def
    select top cell
    set child [box values]
    load integrator1
    select cell $name
    move to [expr {$x + [lindex $child 0]}]i [expr {$y + [lindex $child 1]}]i
    select clear
    return $child
}

proc shift {name dx dy} {
    select cell $name
    if {$dx} { move e ${dx}i }
    if {$dy} { move n ${dy}i }
    select clear
}

# rectangles of some layers in a generated cell, from its .mag
proc layer_rects {name layers} {
    set def [instance list celldef $name]
    if {![file exists $def.mag]} { writeall force $def }
    set rects {}
    set keep 0
    set file [open $def.mag]
    foreach line [split [read $file] \n] {
        if {[regexp {^<< (\S+) >>} $line -> layer]} {
            set keep [expr {$layer in $layers}]
        } elseif {$keep && [regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> x1 y1 x2 y2]} {
            lappend rects [list $x1 $y1 $x2 $y2]
        }
    }
    close $file
    return [lsort -integer -index 0 $rects]
}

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

# metal3 stubs: the free x nearest the one preferred, clear of every stub it would overlap
proc free_x {xmin xmax preferred ylo yhi} {
    global stubs
    set preferred [expr {min(max($preferred, $xmin), $xmax)}]
    for {set step 0} {$step <= $xmax - $xmin} {incr step 10} {
        foreach x [list [expr {$preferred + $step}] [expr {$preferred - $step}]] {
            if {$x < $xmin || $x > $xmax} { continue }
            set clear 1
            foreach stub $stubs {
                lassign $stub sx sy1 sy2
                if {abs($x - $sx) < 140 && $ylo < $sy2 + 150 && $yhi > $sy1 - 150} {
                    set clear 0
                    break
                }
            }
            if {$clear} { return $x }
        }
    }
    error "no room for a stub between $xmin and $xmax"
}

proc stub {x y1 y2} {
    global stubs
    lappend stubs [list $x [expr {min($y1, $y2)}] [expr {max($y1, $y2)}]]
    vwire metal3 $x $y1 $y2
    via 2 $x $y1
    via 2 $x $y2
}

# metal2 down to metal4 at a free x, with enough metal3 between via2 and via3
proc riser {xmin xmax preferred y toward} {
    global stubs
    set y2 [expr {$y + $toward * 200}]
    set x [free_x $xmin $xmax $preferred [expr {min($y, $y2)}] [expr {max($y, $y2)}]]
    lappend stubs [list $x [expr {min($y, $y2)}] [expr {max($y, $y2)}]]
    via 2 $x $y
    rect metal3 [expr {$x - 40}] [expr {min($y, $y2) - 40}] [expr {$x + 40}] [expr {max($y, $y2) + 40}]
    via 3 $x $y2
    return [list $x $y2]
}

if {[catch {
    cellname rename (UNNAMED) integrator1
    load integrator1
    set stubs {}

    # opamp1 units, each drawn at its own spot first to read its contacts, because Magic
    # drops a new instance that lands on an identical one
    set count 0
    foreach kind {n p} groups [list $nmos_groups $pmos_groups] {
        set row($kind) {}
        foreach group $groups {
            lassign $group ring_net order units
            set members {}
            foreach letter $order {
                lassign [dict get $units $letter] name device width length fingers drain gate source
                set inst [string tolower $name]_[incr count]
                set origin [expr {$count * 20000}]
                if {[string match res* $device]} {
                    set box [place $inst sky130_fd_pr__$device $origin -200000 \
                        w $width l $length wmin $width wmax $width guard 0]
                    lassign [lsort -integer -index 1 [layer_rects $inst xpolycontact]] bottom top
                    set near [expr {$kind eq "n" ? $top : $bottom}]
                    set far [expr {$kind eq "n" ? $bottom : $top}]
                    set terminals [list \
                        [list $drain bar [expr {([lindex $near 1] + [lindex $near 3]) / 2}] [list [lindex $near 0] [lindex $near 2]]] \
                        [list $source bar [expr {([lindex $far 1] + [lindex $far 3]) / 2}] [list [lindex $far 0] [lindex $far 2]]]]
                } else {
                    set contacts [expr {$kind eq "n" ? {topc 1 botc 0} : {topc 0 botc 1}}]
                    set box [place $inst sky130_fd_pr__$device $origin -200000 \
                        w $width l $length nf $fingers guard 0 {*}$contacts]
                    set strips [layer_rects $inst {ndiffc pdiffc}]
                    set pads [layer_rects $inst polycont]
                    lassign [lindex $strips 0] - low - high
                    set quarter [expr {($high - $low) / 4}]
                    if {$quarter < 50} { set quarter 0 }
                    set toward [expr {$kind eq "n" ? 1 : -1}]
                    set middle [expr {($high + $low) / 2}]
                    set sources {}
                    set drains {}
                    set index 0
                    foreach strip $strips {
                        set x [expr {([lindex $strip 0] + [lindex $strip 2]) / 2}]
                        if {[incr index] % 2} { lappend sources $x } else { lappend drains $x }
                    }
                    lassign [lindex $pads 0] gx1 gy1
                    lassign [lindex $pads end] - - gx2 gy2
                    set terminals [list \
                        [list $drain strap [expr {$middle + $toward * $quarter}] $drains] \
                        [list $source strap [expr {$middle - $toward * $quarter}] $sources] \
                        [list $gate bar [expr {($gy1 + $gy2) / 2}] [list [expr {$gx1 + 34}] [expr {$gx2 - 34}]]]]
                }
                lappend members [list $inst $box $terminals $origin]
            }
            lappend row($kind) [list $ring_net $members]
        }
    }

    # nets that run between the rows get one metal2 track each in the channel
    set ring_margin 300
    set group_gap 440
    set track_pitch 160
    set channel_nets {vg out}
    foreach kind {n p} rail {vss vdd} {
        foreach group $row($kind) {
            set nets [list [lindex $group 0]]
            foreach member [lindex $group 1] {
                foreach terminal [lindex $member 2] { lappend nets [lindex $terminal 0] }
            }
            foreach net $nets {
                if {$net ne "" && $net ne $rail && $net ni $channel_nets} { lappend channel_nets $net }
            }
        }
    }

    set opamp_x 0
    set height(n) 0
    set height(p) 0
    foreach kind {n p} {
        foreach group $row($kind) {
            foreach member [lindex $group 1] {
                lassign [lindex $member 1] x1 y1 x2 y2
                set height($kind) [expr {max($height($kind), $y2 - $y1 + 2 * $ring_margin)}]
            }
        }
    }
    set rail_y(n) 0
    set first_track [expr {$rail_y(n) + $height(n) + 400}]
    set track_y {}
    foreach net $channel_nets {
        dict set track_y $net [expr {$first_track + [dict size $track_y] * $track_pitch}]
    }
    set last_track [expr {$first_track + ([llength $channel_nets] - 1) * $track_pitch}]
    set rail_y(p) [expr {$last_track + 400 + $height(p)}]

    # each unit moved into place, its gate bar and its source and drain straps, then one
    # metal3 stub a net to its rail or its channel track
    set extent {}
    foreach kind {n p} rail {vss vdd} {
        set x $opamp_x
        foreach group $row($kind) {
            set ring_net [lindex $group 0]
            set left $x
            set top -1000000
            set bottom 1000000
            set group_stubs {}
            set previous 0
            foreach member [lindex $group 1] {
                lassign $member inst box terminals origin
                lassign $box x1 y1 x2 y2
                set narrow [expr {$x2 - $x1 < 800}]
                set reach [expr {$narrow ? 120 : 0}]
                if {$x == $left} {
                    set dx [expr {$x + $ring_margin - $x1}]
                } else {
                    set dx [expr {$x + 160 + 160 * ($narrow + $previous) - $x1}]
                }
                if {$kind eq "n"} {
                    set dy [expr {$rail_y(n) + $ring_margin - $y1}]
                } else {
                    set dy [expr {$rail_y(p) - $ring_margin - $y2}]
                }
                shift $inst [expr {$dx - $origin}] [expr {$dy + 200000}]
                set top [expr {max($top, $y2 + $dy)}]
                set bottom [expr {min($bottom, $y1 + $dy)}]
                set xmin [expr {$x1 + $dx - $reach}]
                set xmax [expr {$x2 + $dx + $reach}]

                set nets {}
                foreach terminal $terminals {
                    if {[lindex $terminal 0] ne ""} { dict lappend nets [lindex $terminal 0] [lrange $terminal 1 end] }
                }
                dict for {net parts} $nets {
                    set end [expr {$net eq $rail ? $rail_y($kind) : [dict get $track_y $net]}]
                    set ys [list $end]
                    set preferred {}
                    foreach part $parts {
                        lappend ys [expr {[lindex $part 1] + $dy}]
                        set points [lindex $part 2]
                        lappend preferred [expr {[lindex $points [expr {[llength $points] / 2}]] + $dx}]
                    }
                    set ylow [tcl::mathfunc::min {*}$ys]
                    set yhigh [tcl::mathfunc::max {*}$ys]
                    set sx [free_x $xmin $xmax [lindex $preferred 0] $ylow $yhigh]
                    foreach part $parts {
                        lassign $part type y points
                        set y [expr {$y + $dy}]
                        set points [lmap point $points {expr {$point + $dx}}]
                        set low [expr {min($sx, [lindex $points 0]) - 36}]
                        set high [expr {max($sx, [lindex $points end]) + 36}]
                        if {$type eq "strap"} {
                            foreach point $points { via 1 $point $y }
                            rect metal2 $low [expr {$y - 36}] $high [expr {$y + 36}]
                        } else {
                            rect metal1 $low [expr {$y - 23}] $high [expr {$y + 23}]
                            via 1 $sx $y
                        }
                        via 2 $sx $y
                    }
                    stub $sx $ylow $yhigh
                    dict lappend group_stubs $net $sx
                    if {$net ne $rail} { dict lappend extent $net $sx }
                }
                set x [expr {$x2 + $dx}]
                set previous $narrow
            }

            # guard ring: p-tap on the nmos side, n-well and n-tap on the pmos side
            lassign [list $left [expr {$bottom - $ring_margin}] [expr {$x + $ring_margin}] [expr {$top + $ring_margin}]] rx1 ry1 rx2 ry2
            box values ${rx1}i ${ry1}i ${rx2}i ${ry2}i
            if {$kind eq "n"} { sky130::subconn_guard_draw } else { sky130::nwell_draw }
            set outer [expr {$kind eq "n" ? $ry1 : $ry2}]
            set inner [expr {$kind eq "n" ? $ry2 : $ry1}]
            if {$ring_net eq $rail} {
                box values [expr {$rx1 + 80}]i [expr {$outer - 17}]i [expr {$rx2 - 80}]i [expr {$outer + 17}]i
                sky130::mcon_draw
                box values [expr {$rx1 + 80}]i [expr {$outer - 26}]i [expr {$rx2 - 80}]i [expr {$outer + 26}]i
                sky130::via1_draw
            } else {
                if {[dict exists $group_stubs $ring_net]} {
                    set sx [lindex [dict get $group_stubs $ring_net] 0]
                } else {
                    set end [dict get $track_y $ring_net]
                    set sx [free_x [expr {$rx1 + 80}] [expr {$rx2 - 80}] [expr {($rx1 + $rx2) / 2}] \
                        [expr {min($inner, $end)}] [expr {max($inner, $end)}]]
                    stub $sx $inner $end
                    dict lappend extent $ring_net $sx
                }
                box values [expr {$sx - 60}]i [expr {$inner - 17}]i [expr {$sx + 60}]i [expr {$inner + 17}]i
                sky130::mcon_draw
                via 1 $sx $inner
                via 2 $sx $inner
            }
            set x [expr {$rx2 + $group_gap}]
        }
        set row_end($kind) [expr {$x - $group_gap}]
    }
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

    # supplies that also run in the channel reach their rails at the left end
    foreach net {vss vdd} kind {n p} {
        if {[dict exists $extent $net]} {
            set end [dict get $track_y $net]
            set sx [free_x [expr {$opamp_x - 500}] [expr {$opamp_x - 150}] $opamp_x \
                [expr {min($end, $rail_y($kind))}] [expr {max($end, $rail_y($kind))}]]
            stub $sx $end $rail_y($kind)
            dict lappend extent $net $sx
        }
    }
    hwire metal2 [expr {$ring_left - 200}] $opamp_end $rail_y(n) 100
    hwire metal2 [expr {$opamp_x - 500}] $opamp_end $rail_y(p) 100

    # channel tracks
    dict for {net xs} $extent {
        hwire metal2 [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs] [dict get $track_y $net] 80
    }

    # ports on metal in the top cell
    pin vdd metal2 $opamp_x $rail_y(p)
    pin vss metal2 $opamp_x $rail_y(n)
    foreach net {vcm ibias out vg} {
        pin $net metal2 [tcl::mathfunc::min {*}[dict get $extent $net]] [dict get $track_y $net]
    }

    save integrator1
    gds write integrator1
} message]} {
    puts stderr "integrator1.tcl: $message"
    exit 1
}
quit -noprompt
