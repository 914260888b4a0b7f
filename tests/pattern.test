# Tests of meas/pattern.tcl

package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] pattern-test-[pid]]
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

# Known answers. The outputs hold word 5 from 210 ns and word 10 from 310 ns.
# wrdata names them v(q0) to v(q3).
test pattern-1.1 {every read right} -body {
    dict get [figures pattern pattern [case pattern_good.txt] [case pattern.expect]] errors
} -result 0

test pattern-1.2 {outputs between the thresholds count as wrong} -body {
    dict get [figures pattern pattern [case pattern_levels.txt] [case pattern.expect]] errors
} -result 2

test pattern-1.3 {wrong bits are counted} -body {
    dict get [figures pattern pattern [case pattern_good.txt] [case pattern_wrong.expect]] errors
} -result 2

test pattern-1.4 {wrong bits are named on standard error} -body {
    lindex [measure pattern pattern [case pattern_good.txt] [case pattern_wrong.expect]] 2
} -result {pattern: wrong bits: read_5:q0=1 read_5:q1=0}

test pattern-1.5 {default paths from SIGNOFF_DIR and the working folder} -setup {
    set folder [file join $scratch run]
    file mkdir [file join $folder bench]
    file copy [case pattern_levels.txt] [file join $folder pattern_inverse.txt]
    file copy [case pattern.expect] [file join $folder bench pattern_inverse.expect]
    set env(SIGNOFF_DIR) $folder
    set here [pwd]
    cd $folder
} -body {
    dict get [figures pattern pattern_inverse] errors
} -cleanup {
    cd $here
    unset env(SIGNOFF_DIR)
    file delete -force $folder
} -result 2

# Failures
test pattern-2.1 {missing output} -body {
    failure pattern pattern [case pattern_noq3.txt] [case pattern.expect]
} -match glob -result {*no vector v(q3)*}

test pattern-2.2 {missing waveform file} -body {
    failure pattern pattern [case pattern_none.txt] [case pattern.expect]
} -match glob -result {*no readable file*}

test pattern-2.3 {value that is not a number} -body {
    failure pattern pattern [case pattern_garbled.txt] [case pattern.expect]
} -match glob -result {*not a number*}

test pattern-2.4 {row cut short} -body {
    failure pattern pattern [case pattern_short.txt] [case pattern.expect]
} -match glob -result {*fields, expected*}

test pattern-2.5 {schedule without reads} -body {
    failure pattern pattern [case pattern_good.txt] [case pattern_empty.expect]
} -match glob -result {*no samples*}

test pattern-2.6 {word that does not fit in four bits} -body {
    failure pattern pattern [case pattern_good.txt] [case pattern_badvalue.expect]
} -match glob -result {*line 2 holds*}

test pattern-2.7 {missing schedule} -body {
    failure pattern pattern [case pattern_good.txt] [case pattern_none.expect]
} -match glob -result {*no readable schedule*}

test pattern-2.8 {no bench name} -body {
    failure pattern
} -match glob -result {usage:*}

test pattern-2.9 {VDD not given} -setup {
    unset env(SIGNOFF_VDD)
} -body {
    failure pattern pattern [case pattern_good.txt] [case pattern.expect]
} -cleanup {
    set env(SIGNOFF_VDD) 1.8
} -match glob -result {*SIGNOFF_VDD*}

cleanupTests
file delete -force $scratch
