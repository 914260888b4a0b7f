# Cells that lost the checkerboard by the end of bench/retention.sp

source [file join [file dirname [info script]] wave.tcl]

namespace eval retention {}

proc retention::supply {name} {
    set variable SIGNOFF_$name
    if {![info exists ::env($variable)] || ![string is double -strict $::env($variable)] || $::env($variable) <= 0} {
        error "retention: $variable is not set to a positive number"
    }
    return $::env($variable)
}

# Cells whose Q at the last time point differs from (row + column) mod 2
proc retention::flipped {data vdd} {
    set level [expr {$vdd / 2.0}]
    set cells {}
    for {set r 0} {$r < 16} {incr r} {
        for {set c 0} {$c < 16} {incr c} {
            set held [expr {[lindex [wave::column $data v(xarray.xc${r}_${c}_q)] end] > $level}]
            if {$held != ($r + $c) % 2} {
                lappend cells xc${r}_$c
            }
        }
    }
    return $cells
}

proc retention::main {arguments} {
    if {[llength $arguments] > 1} {
        error "usage: retention.tcl ?WAVEFILE?"
    }
    lassign $arguments wavefile
    if {$wavefile eq ""} {
        if {![info exists ::env(SIGNOFF_DIR)]} {
            error "retention: SIGNOFF_DIR is not set and no waveform file was given"
        }
        set wavefile [file join $::env(SIGNOFF_DIR) retention.txt]
    }
    set vdd [supply VDD]
    set cells [flipped [wave::read $wavefile] $vdd]
    if {[llength $cells] > 0} {
        puts stderr "retention: flipped cells: [lrange $cells 0 19]"
    }
    wave::report flips [llength $cells] %d
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {retention::main $argv} message]} {
        puts stderr $message
        exit 1
    }
}
