# Read errors, access energy and idle array enables of bench/bank.sp, and the
# standby current of bench/bank_standby.sp
#   tclsh meas/bank.tcl [WAVEFILE] [ACCESSES] [SCHEDULE]
#   tclsh meas/bank.tcl standby [WAVEFILE]
# Defaults: $SIGNOFF_DIR/bank.txt, bench/bank.cycles, bench/bank.expect and
# $SIGNOFF_DIR/bank_standby.txt. The supply comes from SIGNOFF_VDD.

source [file join [file dirname [info script]] energy.tcl]

namespace eval bank {
    variable period 100e-9
    variable enables {wle rden we}
    variable settled 1e-6
    variable average 500e-9
}

# Accesses, one 'edge_time label array' a line
proc bank::read_accesses {path} {
    if {![file readable $path]} {
        error "bank: no readable access list $path"
    }
    set channel [open $path r]
    set lines [split [::read $channel] \n]
    close $channel

    set accesses {}
    set labels {}
    set number 0
    foreach line $lines {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        if {[catch {llength $line} count] || $count != 3} {
            error "bank: $path line $number is not 'time label array'"
        }
        lassign $line edge label array
        if {![string is double -strict $edge] || ![regexp {^[A-Za-z0-9_]+$} $label]
                || ![string is integer -strict $array] || $array < 0 || $array > 3} {
            error "bank: $path line $number holds '$line'"
        }
        if {$label in $labels} {
            error "bank: $path names $label twice"
        }
        lappend labels $label
        lappend accesses [list $edge $label $array]
    }
    if {[llength $accesses] == 0} {
        error "bank: $path names no access"
    }
    return $accesses
}

# Highest level of WLE, RDEN or WE of each array outside the cycles that
# access it, in volts. It is read from one cycle before the first access,
# because the run starts from the cell values and its first nanoseconds
# carry the supplies' rise.
proc bank::idle_enable {data accesses} {
    variable period
    variable enables
    set times [wave::column $data time]
    set start [expr {[tcl::mathfunc::min {*}[lmap access $accesses {lindex $access 0}]] - $period}]
    set highest 0.0
    for {set array 0} {$array < 4} {incr array} {
        set own {}
        foreach access $accesses {
            lassign $access edge label target
            if {$target == $array} {
                lappend own $edge
            }
        }
        foreach enable $enables {
            foreach t $times v [wave::column $data v(xbank.c${array}_$enable)] {
                set idle [expr {$t >= $start}]
                foreach edge $own {
                    if {$t >= $edge && $t <= $edge + $period} {
                        set idle 0
                        break
                    }
                }
                if {$idle && $v > $highest} {
                    set highest $v
                }
            }
        }
    }
    return $highest
}

# |mean i(vdd)| + |mean i(vpc)| over the end of the run, in amperes, as
# meas/standby.tcl takes it for one macro
proc bank::standby {data} {
    variable settled
    variable average
    set times [wave::column $data time]
    set end [lindex $times end]
    if {$end - [lindex $times 0] < $settled} {
        error "bank: the run lasts [format %.4g [expr {$end - [lindex $times 0]}]] s, less than $settled s"
    }
    set supply [wave::integrate $data i(vdd) [expr {$end - $average}] $end]
    set precharge [wave::integrate $data i(vpc) [expr {$end - $average}] $end]
    return [expr {(abs($supply) + abs($precharge)) / $average}]
}

proc bank::main_standby {arguments} {
    if {[llength $arguments] > 1} {
        error "usage: bank.tcl standby ?WAVEFILE?"
    }
    lassign $arguments wavefile
    if {$wavefile eq ""} {
        if {![info exists ::env(SIGNOFF_DIR)]} {
            error "bank: SIGNOFF_DIR is not set and no waveform file was given"
        }
        set wavefile [file join $::env(SIGNOFF_DIR) bank_standby.txt]
    }
    wave::report i_standby_ua [expr {1e6 * [standby [wave::read $wavefile]]}]
}

proc bank::main {arguments} {
    if {[lindex $arguments 0] eq "standby"} {
        return [main_standby [lrange $arguments 1 end]]
    }
    if {[llength $arguments] > 3} {
        error "usage: bank.tcl ?WAVEFILE? ?ACCESSES? ?SCHEDULE?"
    }
    lassign $arguments wavefile accesses schedule
    if {$wavefile eq ""} {
        if {![info exists ::env(SIGNOFF_DIR)]} {
            error "bank: SIGNOFF_DIR is not set and no waveform file was given"
        }
        set wavefile [file join $::env(SIGNOFF_DIR) bank.txt]
    }
    if {$accesses eq ""} {
        set accesses [file join bench bank.cycles]
    }
    if {$schedule eq ""} {
        set schedule [file join bench bank.expect]
    }
    set vdd [energy::supply VDD]
    set accesses [read_accesses $accesses]
    set rows [read_schedule $schedule]
    set data [wave::read $wavefile]

    set results [energy::measure $data [lmap access $accesses {lrange $access 0 1}]]
    lassign [count_errors $data $rows $vdd] errors failed
    if {[llength $failed] > 0} {
        puts stderr "bank: wrong bits: [lrange $failed 0 19]"
    }
    set idle [idle_enable $data $accesses]

    set totals {}
    foreach result $results {
        lassign $result label supply precharge
        wave::report e_${label}_pj [expr {1e12 * ($supply + $precharge)}]
        lappend totals [expr {1e12 * ($supply + $precharge)}]
    }
    wave::report e_max_pj [tcl::mathfunc::max {*}$totals]
    wave::report errors $errors %d
    wave::report idle_enable_mv [expr {1e3 * $idle}]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {bank::main $argv} message]} {
        puts stderr $message
        exit 1
    }
}
