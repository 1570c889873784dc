set unit_length 15.82

# switches: name, device, finger width, length, fingers, drain, gate, source
set nmos_groups {
    {vss {M D} {
        M {M1 nfet_01v8 2 0.5 1 ramp discharge vrefn}
        D {M2 nfet_01v8 5 0.5 4 dbottom dither ramp}}}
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

    draw_rows 0 $nmos_groups {} {ramp vrefp dbottom}
    set switch_end $row_end(n)

    # string and dither string both from vrefp, one to the ramp and one to the switch
    resistor_rows 0 $row_counts {0.5 0.25}
    set last [expr {[llength $row_counts] - 1}]
    set vrefp_column [expr {$ring_left - 900}]
    set starts {}
    foreach kind {0 1} {
        lassign $chain_end(0,$kind) sx sy
        hwire metal1 $sx $vrefp_column $sy
        via 1 $vrefp_column $sy
        lappend starts $sy
    }
    vwire metal2 $vrefp_column [tcl::mathfunc::min {*}$starts] [tcl::mathfunc::max {*}$starts]
    to_track vrefp $vrefp_column [tcl::mathfunc::max {*}$starts] $vrefp_column
    foreach kind {0 1} net {ramp dbottom} column [list [expr {$ring_left - 1500}] [expr {$ring_left - 2100}]] {
        lassign $chain_end($last,$kind) - - ex ey
        to_track $net $ex $ey $column
    }

    draw_capacitors [expr {$ring_right + 1200}] $capacitors
    draw_channel 0 [expr {$ring_left - 200}] -500 [expr {max($switch_end, $ring_right)}]
    draw_pins 0 {vrefp vrefn discharge dither ramp}

    save rc_timer
    gds write rc_timer
} message]} {
    puts stderr "rc_timer.tcl: $message"
    exit 1
}
quit -noprompt
