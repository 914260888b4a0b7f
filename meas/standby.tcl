# Standby current of the all-0 and all-1 macros from bench/standby.sp

source [file join [file dirname [info script]] wave.tcl]

namespace eval standby {
    variable settled 1e-6
    variable average 500e-9
}

# |mean i(vdd)| + |mean i(vpc)| of each macro over the end of the run, in
# amperes. The means are taken first because the solver's current through the
# decoupling rings about zero from step to step, and only its mean is drawn.
proc standby::measure {data} {
    variable settled
    variable average
    set times [wave::column $data time]
    set end [lindex $times end]
    if {$end - [lindex $times 0] < $settled} {
        error "standby: the run lasts [format %.4g [expr {$end - [lindex $times 0]}]] s, less than $settled s"
    }

    foreach name {i(vdd0) i(vpc0) i(vdd1) i(vpc1)} {
        wave::column $data $name
    }
    set currents {}
    foreach macro {0 1} {
        set supply [wave::integrate $data i(vdd$macro) [expr {$end - $average}] $end]
        set precharge [wave::integrate $data i(vpc$macro) [expr {$end - $average}] $end]
        lappend currents [expr {(abs($supply) + abs($precharge)) / $average}]
    }
    return $currents
}

proc standby::main {arguments} {
    if {[llength $arguments] > 1} {
        error "usage: standby.tcl ?WAVEFILE?"
    }
    lassign $arguments wavefile
    if {$wavefile eq ""} {
        if {![info exists ::env(SIGNOFF_DIR)]} {
            error "standby: SIGNOFF_DIR is not set and no waveform file was given"
        }
        set wavefile [file join $::env(SIGNOFF_DIR) standby.txt]
    }
    lassign [measure [wave::read $wavefile]] zeros ones

    wave::report i_standby0_ua [expr {1e6 * $zeros}]
    wave::report i_standby1_ua [expr {1e6 * $ones}]
    wave::report i_standby_ua [expr {1e6 * max($zeros, $ones)}]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {standby::main $argv} message]} {
        puts stderr $message
        exit 1
    }
}
