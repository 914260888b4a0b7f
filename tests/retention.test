# Tests of meas/retention.tcl

package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] retention-test-[pid]]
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

set env(SIGNOFF_VDD) 1.1

# Known answers. xc0_0, xc7_9 and xc15_15 end flipped, xc3_4 recovers, and
# xc10_1, a 1, ends at 0.6 V.
test retention-1.1 {checkerboard held} -body {
    dict get [figures retention [case retention_clean.txt]] flips
} -result 0

test retention-1.2 {flipped cells at the last time point} -body {
    dict get [figures retention [case retention_flips.txt]] flips
} -result 3

test retention-1.3 {threshold at half the corner's VDD} -setup {
    set env(SIGNOFF_VDD) 1.8
} -body {
    dict get [figures retention [case retention_flips.txt]] flips
} -cleanup {
    set env(SIGNOFF_VDD) 1.1
} -result 4

test retention-1.4 {flipped cells are named on standard error} -body {
    lindex [measure retention [case retention_flips.txt]] 2
} -result {retention: flipped cells: xc0_0 xc7_9 xc15_15}

test retention-1.5 {default path from SIGNOFF_DIR} -setup {
    set folder [file join $scratch run]
    file mkdir $folder
    file copy [case retention_flips.txt] [file join $folder retention.txt]
    set env(SIGNOFF_DIR) $folder
} -body {
    dict get [figures retention] flips
} -cleanup {
    unset env(SIGNOFF_DIR)
    file delete -force $folder
} -result 3

# Failures
test retention-2.1 {missing cell} -body {
    failure retention [case retention_missing.txt]
} -match glob -result {*no vector v(xarray.xc9_12_q)*}

test retention-2.2 {missing waveform file} -body {
    failure retention [case retention_none.txt]
} -match glob -result {*no readable file*}

test retention-2.3 {value that is not a number} -body {
    failure retention [case retention_garbled.txt]
} -match glob -result {*not a number*}

test retention-2.4 {row cut short} -body {
    failure retention [case retention_short.txt]
} -match glob -result {*fields, expected*}

test retention-2.5 {VDD not given} -setup {
    unset env(SIGNOFF_VDD)
} -body {
    failure retention [case retention_flips.txt]
} -cleanup {
    set env(SIGNOFF_VDD) 1.1
} -match glob -result {*SIGNOFF_VDD*}

cleanupTests
file delete -force $scratch
