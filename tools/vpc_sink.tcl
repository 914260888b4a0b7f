#!/usr/bin/env tclsh
# Charge that VPC sources and sinks in each access of the energy bench
#   tclsh tools/vpc_sink.tcl WAVEFILE ?CYCLES?

set here [file normalize [file join [file dirname [info script]] ..]]
source [file join $here meas energy.tcl]

namespace eval vpc_sink {
    variable period 100e-9
}

# Charge drawn from VPC and charge sunk into it over the cycle after each
# named clock edge, in coulombs. The source current is negative while VPC
# delivers, so a positive i(vpc) is charge that the supply must take back.
proc vpc_sink::measure {data cycles} {
    variable period
    set drawn {}
    set sunk {}
    foreach current [wave::column $data i(vpc)] {
        lappend drawn [expr {max(-$current, 0.0)}]
        lappend sunk [expr {max($current, 0.0)}]
    }
    dict set data drawn $drawn
    dict set data sunk $sunk

    set end [lindex [wave::column $data time] end]
    set results {}
    foreach cycle $cycles {
        lassign $cycle start label
        set stop [expr {$start + $period}]
        if {$stop > $end && $stop - $end < 1e-12} {
            set stop $end
        }
        lappend results [list $label [wave::integrate $data drawn $start $stop] [wave::integrate $data sunk $start $stop]]
    }
    return $results
}

proc vpc_sink::main {arguments} {
    variable period
    if {[llength $arguments] < 1 || [llength $arguments] > 2} {
        error "usage: vpc_sink.tcl WAVEFILE ?CYCLES?"
    }
    lassign $arguments wavefile cycles
    if {$cycles eq ""} {
        set cycles [file join bench energy.cycles]
    }
    set data [wave::read $wavefile]
    set results [measure $data [energy::read_cycles $cycles]]

    set sinks {}
    foreach result $results {
        lassign $result label drawn sunk
        wave::report q_${label}_drawn_pc [expr {1e12 * $drawn}]
        wave::report q_${label}_sunk_pc [expr {1e12 * $sunk}]
        wave::report q_${label}_net_sunk_pc [expr {1e12 * ($sunk - $drawn)}]
        lappend sinks [expr {1e12 * $sunk}]
    }
    set worst [tcl::mathfunc::max {*}$sinks]
    wave::report q_sunk_max_pc $worst
    wave::report i_sunk_max_ua [expr {$worst * 1e-12 / $period * 1e6}]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {vpc_sink::main $argv} message]} {
        puts stderr $message
        exit 1
    }
}
