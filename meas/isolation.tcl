# Bit-line and access gate isolation, and read errors, from bench/isolation.sp

source [file join [file dirname [info script]] wave.tcl]
source [file join [file dirname [info script]] pattern.tcl]

namespace eval isolation {
    variable gate_rows {0 5 10 15}
}

proc isolation::supply {name} {
    set variable SIGNOFF_$name
    if {![info exists ::env($variable)] || ![string is double -strict $::env($variable)] || $::env($variable) <= 0} {
        error "isolation: $variable is not set to a positive number"
    }
    return $::env($variable)
}

# Every vector the measurement reads
proc isolation::vectors {} {
    variable gate_rows
    set names {v(xram.wle)}
    foreach net {ra0 ra1 ra2 ra3 ca0 ca1} {
        lappend names v(xram.$net)
    }
    for {set c 0} {$c < 16} {incr c} {
        lappend names v(xram.xcore.bl$c)
    }
    foreach r $gate_rows {
        for {set c 0} {$c < 16} {incr c} {
            lappend names [gate $r $c]
        }
    }
    return $names
}

proc isolation::gate {row column} {
    return v(xram.xcore.xarray.xc${row}_${column}_ag)
}

# Access windows, from WLE rising to WLE falling
proc isolation::windows {data level} {
    set rises [wave::crossings $data v(xram.wle) $level rise]
    set falls [wave::crossings $data v(xram.wle) $level fall]
    if {[llength $rises] == 0} {
        error "isolation: WLE never rises through $level V"
    }
    set windows {}
    foreach rise $rises {
        set fall {}
        foreach candidate $falls {
            if {$candidate > $rise} {
                set fall $candidate
                break
            }
        }
        if {$fall eq ""} {
            error "isolation: WLE rises at [format %.4g $rise] s and never falls"
        }
        lappend windows [list $rise $fall]
    }
    return $windows
}

# Binary value of the address lines at time t
proc isolation::address {data nets t level} {
    set value 0
    set bit 0
    foreach net $nets {
        if {[wave::at $data v(xram.$net) $t] > $level} {
            incr value [expr {1 << $bit}]
        }
        incr bit
    }
    return $value
}

# Indices of the first and last time points inside a window
proc isolation::span {times start stop} {
    set first [lsearch -sorted -real -bisect $times $start]
    if {$first < 0 || [lindex $times $first] < $start} {
        incr first
    }
    set last [lsearch -sorted -real -bisect $times $stop]
    if {$last < $first} {
        error "isolation: no time point between $start and $stop s"
    }
    return [list $first $last]
}

# Largest bit-line deviation from VPC over the unselected columns, largest
# access gate voltage outside the accessed column, and largest gate of the
# accessed column's other rows, in volts, over every window. The last are
# held only through their pass PMOS from a low word-line while the select is
# low, so they are kept apart from the grounded gates.
proc isolation::measure {data vdd vpc} {
    variable gate_rows

    # Look every vector up front, because a column that is selected in every
    # window is never read below
    foreach name [vectors] {
        wave::column $data $name
    }
    set level [expr {$vdd / 2.0}]
    set times [wave::column $data time]
    set deviations {}
    set gates {}
    set lifts {}

    foreach window [windows $data $level] {
        lassign $window start stop
        set middle [expr {($start + $stop) / 2.0}]
        set row [address $data {ra0 ra1 ra2 ra3} $middle $level]
        set column [address $data {ca0 ca1} $middle $level]
        lassign [span $times $start $stop] first last

        for {set c 0} {$c < 16} {incr c} {
            if {$c % 4 == $column} continue
            set values [lrange [wave::column $data v(xram.xcore.bl$c)] $first $last]
            set low [tcl::mathfunc::min {*}$values]
            set high [tcl::mathfunc::max {*}$values]
            lappend deviations [expr {$vpc - $low}] [expr {$high - $vpc}]
        }

        foreach r $gate_rows {
            for {set c 0} {$c < 16} {incr c} {
                set high [tcl::mathfunc::max {*}[lrange [wave::column $data [gate $r $c]] $first $last]]
                if {$c % 4 != $column} {
                    lappend gates $high
                } elseif {$r != $row} {
                    lappend lifts $high
                }
            }
        }
    }
    return [list [tcl::mathfunc::max {*}$deviations] [tcl::mathfunc::max {*}$gates] [tcl::mathfunc::max {*}$lifts]]
}

proc isolation::main {arguments} {
    if {[llength $arguments] > 2} {
        error "usage: isolation.tcl ?WAVEFILE? ?SCHEDULE?"
    }
    lassign $arguments wavefile schedule
    if {$wavefile eq ""} {
        if {![info exists ::env(SIGNOFF_DIR)]} {
            error "isolation: SIGNOFF_DIR is not set and no waveform file was given"
        }
        set wavefile [file join $::env(SIGNOFF_DIR) isolation.txt]
    }
    if {$schedule eq ""} {
        set schedule [file join bench isolation.expect]
    }
    set vdd [supply VDD]
    set vpc [supply VPC]
    set data [wave::read $wavefile]
    set reads [read_schedule $schedule]

    lassign [measure $data $vdd $vpc] deviation gate lift

    lassign [count_errors $data $reads $vdd] errors failed
    if {[llength $failed] > 0} {
        puts stderr "isolation: wrong bits: [lrange $failed 0 19]"
    }

    wave::report deviation_mv [expr {1000 * $deviation}]
    wave::report ag_max_mv [expr {1000 * $gate}]
    wave::report ag_lift_mv [expr {1000 * $lift}]
    wave::report errors $errors %d
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {isolation::main $argv} message]} {
        puts stderr $message
        exit 1
    }
}
