# Data-line split from the reference at the latch inputs from bench/split.sp

source [file join [file dirname [info script]] wave.tcl]

namespace eval split {
    variable reach 50e-9
}

proc split::supply {name} {
    set variable SIGNOFF_$name
    if {![info exists ::env($variable)] || ![string is double -strict $::env($variable)] || $::env($variable) <= 0} {
        error "split: $variable is not set to a positive number"
    }
    return $::env($variable)
}

# Reads, one 'edge_time expected_word half' a line
proc split::read_schedule {path} {
    if {![file readable $path]} {
        error "split: no readable schedule $path"
    }
    set channel [open $path r]
    set lines [split [::read $channel] \n]
    close $channel

    set reads {}
    set number 0
    foreach line $lines {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        if {[catch {llength $line} count] || $count != 3} {
            error "split: $path line $number is not 'time expected half'"
        }
        lassign $line edge expected half
        if {![string is double -strict $edge] || ![string is integer -strict $expected]
                || $expected < 0 || $expected > 15 || $half ni {a b}} {
            error "split: $path line $number holds '$line'"
        }
        lappend reads [list $edge $expected $half]
    }
    if {[llength $reads] == 0} {
        error "split: $path holds no reads"
    }
    return $reads
}

# Split of every slice after the first SAE rise after each edge, in volts,
# positive when the data-line sits on the correct side of the reference. The
# tail kicks both inputs as it turns on, so each slice is read once its own
# tail is above 80 % of the supply, before SAE falls. With the data-lines
# near VPC the tail already idles there, and there is no kick to wait for.
proc split::measure {data reads vdd} {
    variable reach
    set level [expr {$vdd / 2.0}]
    set on [expr {0.8 * $vdd}]
    set splits {a {} b {} 0 {} 1 {}}
    foreach read $reads {
        lassign $read edge expected half
        set crossings [wave::crossings $data v(xcore.sae) $level rise $edge [expr {$edge + $reach}]]
        if {[llength $crossings] == 0} {
            error "split: SAE does not rise within [format %.3g [expr {$reach * 1e9}]] ns of the edge at $edge s"
        }
        set rise [lindex $crossings 0]
        set falls [wave::crossings $data v(xcore.sae) $level fall $rise [expr {$rise + $reach}]]
        set fall [expr {[llength $falls] ? [lindex $falls 0] : $rise + $reach}]
        set other [expr {$half eq "a" ? "b" : "a"}]
        for {set slice 0} {$slice < 4} {incr slice} {
            set sense [wave::reached $data v(xcore.xsense$slice.tail) $on $rise $fall]
            if {$sense eq ""} {
                error "split: the tail of slice $slice does not turn on while SAE is high after $rise s"
            }
            set line [wave::at $data v(xcore.dl$half$slice) $sense]
            set reference [wave::at $data v(xcore.dl$other$slice) $sense]
            set bit [expr {($expected >> $slice) & 1}]
            set split [expr {$bit ? $line - $reference : $reference - $line}]
            dict lappend splits $half $split
            dict lappend splits $bit $split
        }
    }
    foreach half {a b} {
        if {[llength [dict get $splits $half]] == 0} {
            error "split: no read of half $half"
        }
    }
    return $splits
}

proc split::main {arguments} {
    if {[llength $arguments] > 2} {
        error "usage: split.tcl ?WAVEFILE? ?SCHEDULE?"
    }
    lassign $arguments wavefile schedule
    if {$wavefile eq ""} {
        if {![info exists ::env(SIGNOFF_DIR)]} {
            error "split: SIGNOFF_DIR is not set and no waveform file was given"
        }
        set wavefile [file join $::env(SIGNOFF_DIR) split.txt]
    }
    if {$schedule eq ""} {
        set schedule [file join bench split.expect]
    }
    set vdd [supply VDD]
    set data [wave::read $wavefile]
    set splits [measure $data [read_schedule $schedule] $vdd]

    set low_a [tcl::mathfunc::min {*}[dict get $splits a]]
    set low_b [tcl::mathfunc::min {*}[dict get $splits b]]
    wave::report split_mv [expr {1000 * min($low_a, $low_b)}]
    wave::report split_a_mv [expr {1000 * $low_a}]
    wave::report split_b_mv [expr {1000 * $low_b}]
    foreach bit {0 1} {
        set values [dict get $splits $bit]
        if {[llength $values] == 0} {
            error "split: no read of a $bit"
        }
        wave::report split${bit}_mv [expr {1000 * [tcl::mathfunc::min {*}$values]}]
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {split::main $argv} message]} {
        puts stderr $message
        exit 1
    }
}
