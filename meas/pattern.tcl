# Bit errors of a pattern run against its read schedule
#   tclsh meas/pattern.tcl NAME [WAVEFILE] [SCHEDULE]
# Defaults: $SIGNOFF_DIR/NAME.txt and bench/NAME.expect. The supply comes from
# SIGNOFF_VDD. An output between 30 and 70 percent of the supply at a sample
# counts as wrong in every bit that sits there.

source [file join [file dirname [info script]] wave.tcl]

proc read_schedule {path} {
    if {![file readable $path]} {
        error "pattern: no readable schedule $path"
    }
    set channel [open $path r]
    set rows {}
    set number 0
    while {[gets $channel line] >= 0} {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        if {[catch {llength $line} fields] || $fields != 3} {
            close $channel
            error "pattern: $path line $number is not 'time value label'"
        }
        lassign $line t value label
        if {![string is double -strict $t] || ![string is integer -strict $value] || $value < 0 || $value > 15} {
            close $channel
            error "pattern: $path line $number holds '$line'"
        }
        lappend rows [list $t $value $label]
    }
    close $channel
    if {[llength $rows] == 0} {
        error "pattern: $path holds no samples"
    }
    return $rows
}

proc count_errors {data schedule vdd} {
    set errors 0
    set failed {}
    foreach row $schedule {
        lassign $row t expected label
        for {set bit 0} {$bit < 4} {incr bit} {
            set level [wave::at $data v(q$bit) $t]
            set want [expr {($expected >> $bit) & 1}]
            if {$level > 0.7 * $vdd} {
                set got 1
            } elseif {$level < 0.3 * $vdd} {
                set got 0
            } else {
                set got x
            }
            if {$got ne $want} {
                incr errors
                lappend failed "$label:q$bit=$got"
            }
        }
    }
    return [list $errors $failed]
}

proc main {argv} {
    lassign $argv name wavefile schedule
    if {$name eq "" || [llength $argv] > 3} {
        error "usage: pattern.tcl NAME \[WAVEFILE\] \[SCHEDULE\]"
    }
    if {$wavefile eq ""} {
        if {![info exists ::env(SIGNOFF_DIR)]} {
            error "pattern: SIGNOFF_DIR is not set"
        }
        set wavefile [file join $::env(SIGNOFF_DIR) $name.txt]
    }
    if {$schedule eq ""} {
        set schedule [file join bench $name.expect]
    }
    if {![info exists ::env(SIGNOFF_VDD)] || ![string is double -strict $::env(SIGNOFF_VDD)]} {
        error "pattern: SIGNOFF_VDD is not set to a number"
    }
    set data [wave::read $wavefile]
    lassign [count_errors $data [read_schedule $schedule] $::env(SIGNOFF_VDD)] errors failed
    if {[llength $failed] > 0} {
        puts stderr "pattern: wrong bits: [lrange $failed 0 19]"
    }
    wave::report errors $errors %d
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {main $argv} message]} {
        puts stderr $message
        exit 1
    }
}
