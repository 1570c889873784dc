set unit_length 15.82

# switches: name, device, finger width, length, fingers, drain, gate, source
set nmos_groups {
    {vss {M} {
        M {M1 nfet_01v8 2 0.5 1 ramp discharge vrefn}}}
}
set pmos_groups {
    {vdd {P} {
        P {M2 pfet_01v8 5 0.35 2 dtop dither_n vrefp}}}
}

# The replica string and the dither string share two rows of integrator1's resistor unit,
# in its orientation and between shorted dummies, and the plates are C1's plate drawn as C1
# is, so that the extraction treats the replica as it treats Rd1 and C1.
set row_counts {{52 16} {51 17}}
set capacitors {
    {CT0 40 ramp vrefn}
    {CT1 40 ramp vrefn}
    {CT2 40 ramp vrefn}
}

source [file join [file dirname [info script]] draw.tcl]
set top rc_timer

# from a chain's end on metal1 at y to the channel track of net on metal4, beside column
proc to_track {net x y column} {
    global track_y extent
    hwire metal1 $x $column $y
    via 1 $column $y
    vwire metal2 $column $y [expr {$y + 300}]
    lassign [riser $column $column $column [expr {$y + 300}] 1] - low
    lassign [riser [expr {$column - 400}] $column $column [dict get $track_y $net] -1] tx high
    vwire metal4 $tx $low $high 300
    if {$tx != $column} { hwire metal4 $tx $column $low 300 }
    dict lappend extent $net $tx
}

if {[catch {
    cellname rename (UNNAMED) rc_timer
    load rc_timer
    set stubs {}
    set count 0

    draw_rows 0 $nmos_groups $pmos_groups {ramp vrefp dtop}
    set switch_end [expr {max($row_end(n), $row_end(p))}]

    # string from vrefp and dither string from the switch, both ending on the ramp
    resistor_rows 0 $row_counts {0.5 0.25}
    set last [expr {[llength $row_counts] - 1}]
    set ramp_column [expr {$ring_left - 900}]
    set ramp_ends {}
    foreach kind {0 1} {
        lassign $chain_end($last,$kind) - - ex ey
        hwire metal1 $ex $ramp_column $ey
        via 1 $ramp_column $ey
        lappend ramp_ends $ey
    }
    vwire metal2 $ramp_column [tcl::mathfunc::min {*}$ramp_ends] [tcl::mathfunc::max {*}$ramp_ends]
    lassign [riser $ramp_column $ramp_column $ramp_column [tcl::mathfunc::max {*}$ramp_ends] 1] - low
    lassign [riser [expr {$ramp_column - 400}] $ramp_column $ramp_column [dict get $track_y ramp] -1] x high
    vwire metal4 $x $low $high 300
    if {$x != $ramp_column} { hwire metal4 $x $ramp_column $low 300 }
    dict lappend extent ramp $x
    foreach kind {0 1} net {vrefp dtop} column [list [expr {$ring_left - 1500}] [expr {$ring_left - 2100}]] {
        lassign $chain_end(0,$kind) sx sy
        to_track $net $sx $sy $column
    }

    draw_capacitors [expr {$ring_right + 1200}] $capacitors
    draw_channel 0 [expr {$ring_left - 200}] -500 [expr {max($switch_end, $ring_right)}]
    draw_pins 0 {vrefp vrefn discharge dither_n ramp}

    save rc_timer
    gds write rc_timer
} message]} {
    puts stderr "rc_timer.tcl: $message"
    exit 1
}
quit -noprompt
