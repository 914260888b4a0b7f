# Energy of the named accesses from VDD and VPC, and read errors, from bench/energy.sp

source [file join [file dirname [info script]] wave.tcl]
source [file join [file dirname [info script]] pattern.tcl]

namespace eval energy {
    variable period 100e-9
}

proc energy::supply {name} {
    set variable SIGNOFF_$name
    if {![info exists ::env($variable)] || ![string is double -strict $::env($variable)] || $::env($variable) <= 0} {
        error "energy: $variable is not set to a positive number"
    }
    return $::env($variable)
}

# Named accesses, one 'edge_time label' a line
proc energy::read_cycles {path} {
    if {![file readable $path]} {
        error "energy: no readable cycle list $path"
    }
    set channel [open $path r]
    set lines [split [::read $channel] \n]
    close $channel

    set cycles {}
    set labels {}
    set number 0
    foreach line $lines {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        if {[catch {llength $line} count] || $count != 2} {
            error "energy: $path line $number is not 'time label'"
        }
        lassign $line edge label
        if {![string is double -strict $edge] || ![regexp {^[A-Za-z0-9_]+$} $label]} {
            error "energy: $path line $number holds '$line'"
        }
        if {$label in $labels} {
            error "energy: $path names $label twice"
        }
        lappend labels $label
        lappend cycles [list $edge $label]
    }
    if {[llength $cycles] == 0} {
        error "energy: $path names no access"
    }
    return $cycles
}

# Energy of each access from VDD and from VPC, in joules. The sources'
# currents are negative while they deliver, and charge that flows back into
# VPC is not credited.
proc energy::measure {data cycles} {
    variable period
    set supply {}
    set precharge {}
    foreach vdd [wave::column $data v(vdd)] idd [wave::column $data i(vdd)] \
            vpc [wave::column $data v(vpc)] ipc [wave::column $data i(vpc)] {
        lappend supply [expr {-$vdd * $idd}]
        lappend precharge [expr {$vpc * max(-$ipc, 0.0)}]
    }
    dict set data p(vdd) $supply
    dict set data p(vpc) $precharge

    # A window that ends with the run can overshoot its last time point by
    # rounding, so clip it there
    set end [lindex [wave::column $data time] end]
    set results {}
    foreach cycle $cycles {
        lassign $cycle start label
        set stop [expr {$start + $period}]
        if {$stop > $end && $stop - $end < 1e-12} {
            set stop $end
        }
        lappend results [list $label [wave::integrate $data p(vdd) $start $stop] [wave::integrate $data p(vpc) $start $stop]]
    }
    return $results
}

proc energy::main {arguments} {
    if {[llength $arguments] > 3} {
        error "usage: energy.tcl ?WAVEFILE? ?CYCLES? ?SCHEDULE?"
    }
    lassign $arguments wavefile cycles schedule
    if {$wavefile eq ""} {
        if {![info exists ::env(SIGNOFF_DIR)]} {
            error "energy: SIGNOFF_DIR is not set and no waveform file was given"
        }
        set wavefile [file join $::env(SIGNOFF_DIR) energy.txt]
    }
    if {$cycles eq ""} {
        set cycles [file join bench energy.cycles]
    }
    if {$schedule eq ""} {
        set schedule [file join bench energy.expect]
    }
    set vdd [supply VDD]
    set data [wave::read $wavefile]
    set results [measure $data [read_cycles $cycles]]

    lassign [count_errors $data [read_schedule $schedule] $vdd] errors failed
    if {[llength $failed] > 0} {
        puts stderr "energy: wrong bits: [lrange $failed 0 19]"
    }

    set totals {}
    foreach result $results {
        lassign $result label supply precharge
        wave::report e_${label}_vdd_pj [expr {1e12 * $supply}]
        wave::report e_${label}_vpc_pj [expr {1e12 * $precharge}]
        wave::report e_${label}_pj [expr {1e12 * ($supply + $precharge)}]
        lappend totals [expr {1e12 * ($supply + $precharge)}]
    }
    wave::report e_max_pj [tcl::mathfunc::max {*}$totals]
    wave::report errors $errors %d
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {energy::main $argv} message]} {
        puts stderr $message
        exit 1
    }
}
