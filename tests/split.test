# Tests of meas/split.tcl

package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] split-test-[pid]]
file mkdir $scratch
set env(SIGNOFF_VDD) 1.8
set env(SIGNOFF_VPC) 0.8
unset -nocomplain env(SIGNOFF_DIR)

# Exit code, standard output and standard error of a measurement
proc measure {script args} {
    set output [file join $::scratch stdout]
    set errors [file join $::scratch stderr]
    set code 0
    if {[catch {exec [info nameofexecutable] [file join $::root meas $script.tcl] {*}$args >$output 2>$errors} message options]} {
        lassign [dict get $options -errorcode] kind process code
        if {$kind ne "CHILDSTATUS"} {
            return -options $options $message
        }
    }
    return [list $code [viewFile $output] [viewFile $errors]]
}

# Figures of a run that must succeed
proc figures {script args} {
    lassign [measure $script {*}$args] code output errors
    if {$code != 0} {
        error "$script exited with $code: $errors"
    }
    set result {}
    foreach line [split $output \n] {
        if {![regexp {^(\w+) = (\S+)$} $line -> name value]} {
            error "$script printed '$line'"
        }
        dict set result $name $value
    }
    return $result
}

# Message of a run that must fail with exit 1 and print no figure
proc failure {script args} {
    lassign [measure $script {*}$args] code output errors
    if {$code != 1 || $output ne "" || $errors eq ""} {
        return "exit $code, output '$output', errors '$errors'"
    }
    return $errors
}

proc near {expected actual} {
    if {[llength $expected] != [llength $actual]} {
        return 0
    }
    foreach want $expected got $actual {
        if {![string is double -strict $got] || abs($got - $want) > 1e-3 * abs($want)} {
            return 0
        }
    }
    return 1
}
customMatch near near

proc case {name} {
    return [file join $::cases $name]
}

# Known answers. Reads of 0, 15, 0 and 15 in halves a, a, b and b.
test split-1.1 {smallest split in the first read and slice} -body {
    set result [figures split [case split_first.txt] [case split.expect]]
    lmap name {split_mv split_a_mv split_b_mv split0_mv split1_mv} {dict get $result $name}
} -match near -result {70 70 85 70 95}

test split-1.2 {smallest split in the last read and slice} -body {
    set result [figures split [case split_last.txt] [case split.expect]]
    lmap name {split_mv split_a_mv split_b_mv split0_mv split1_mv} {dict get $result $name}
} -match near -result {70 85 70 95 70}

test split-1.3 {a 1 read below its reference gives a negative split} -body {
    set result [figures split [case split_negative.txt] [case split.expect]]
    lmap name {split_mv split_a_mv split_b_mv split0_mv split1_mv} {dict get $result $name}
} -match near -result {-20 -20 85 70 -20}

test split-1.5 {the split is read after the tail kick, not at the SAE edge} -body {
    set result [figures split [case split_kick.txt] [case split.expect]]
    lmap name {split_mv split_a_mv split_b_mv split0_mv split1_mv} {dict get $result $name}
} -match near -result {35 35 42.5 35 47.5}

test split-1.4 {default paths from SIGNOFF_DIR and the working folder} -setup {
    set folder [file join $scratch run]
    file mkdir [file join $folder bench]
    file copy [case split_last.txt] [file join $folder split.txt]
    file copy [case split.expect] [file join $folder bench split.expect]
    set env(SIGNOFF_DIR) $folder
    set here [pwd]
    cd $folder
} -body {
    set result [figures split]
    lmap name {split_mv split_a_mv split_b_mv} {dict get $result $name}
} -cleanup {
    cd $here
    unset env(SIGNOFF_DIR)
    file delete -force $folder
} -match near -result {70 85 70}

# Failures
test split-2.1 {SAE later than 50 ns after the edge} -body {
    failure split [case split_late.txt] [case split.expect]
} -match glob -result {*SAE does not rise within 50 ns of the edge at 3e-07 s*}

test split-2.2 {missing data-line} -body {
    failure split [case split_nodlb3.txt] [case split.expect]
} -match glob -result {*no vector v(xcore.dlb3)*}

test split-2.3 {half that does not exist} -body {
    failure split [case split_first.txt] [case split_badhalf.expect]
} -match glob -result {*line 3 holds*}

test split-2.4 {reads of one half only} -body {
    failure split [case split_first.txt] [case split_onehalf.expect]
} -match glob -result {*no read of half b*}

test split-2.4a {reads of 0 only} -body {
    failure split [case split_first.txt] [case split_zeros.expect]
} -match glob -result {*no read of a 1*}

test split-2.5 {schedule without reads} -body {
    failure split [case split_first.txt] [case split_empty.expect]
} -match glob -result {*no reads*}

test split-2.6 {missing waveform file} -body {
    failure split [case split_none.txt] [case split.expect]
} -match glob -result {*no readable file*}

test split-2.7 {value that is not a number} -body {
    failure split [case split_garbled.txt] [case split.expect]
} -match glob -result {*not a number*}

test split-2.8 {row cut short} -body {
    failure split [case split_short.txt] [case split.expect]
} -match glob -result {*fields, expected*}

test split-2.10 {missing tail of one slice} -body {
    failure split [case split_notail.txt] [case split.expect]
} -match glob -result {*no vector v(xcore.xsense2.tail)*}

test split-2.11 {tail that does not turn on while SAE is high} -body {
    failure split [case split_tail_late.txt] [case split.expect]
} -match glob -result {*tail of slice 0 does not turn on*}

test split-2.9 {VDD not given} -setup {
    unset env(SIGNOFF_VDD)
} -body {
    failure split [case split_first.txt] [case split.expect]
} -cleanup {
    set env(SIGNOFF_VDD) 1.8
} -match glob -result {*SIGNOFF_VDD*}

cleanupTests
file delete -force $scratch
