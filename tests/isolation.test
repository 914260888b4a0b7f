# Tests of meas/isolation.tcl

package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] isolation-test-[pid]]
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

# Known answers
test isolation-1.1 {worst bit-line rise and gate in the first window} -body {
    set result [figures isolation [case isolation_first.txt] [case isolation.expect]]
    lmap name {deviation_mv ag_max_mv ag_lift_mv errors} {dict get $result $name}
} -match near -result {45 120 70 0}

test isolation-1.2 {worst bit-line fall and gate in the last window} -body {
    set result [figures isolation [case isolation_last.txt] [case isolation.expect]]
    lmap name {deviation_mv ag_max_mv ag_lift_mv errors} {dict get $result $name}
} -match near -result {45 120 70 0}

test isolation-1.2a {a lifted gate of the accessed column is kept out of ag_max} -body {
    set result [figures isolation [case isolation_lift.txt] [case isolation.expect]]
    lmap name {ag_max_mv ag_lift_mv} {dict get $result $name}
} -match near -result {120 200}

test isolation-1.3 {deviation is taken from the corner's VPC} -setup {
    set env(SIGNOFF_VPC) 0.78
} -body {
    dict get [figures isolation [case isolation_first.txt] [case isolation.expect]] deviation_mv
} -cleanup {
    set env(SIGNOFF_VPC) 0.8
} -match near -result 65

test isolation-1.4 {wrong bits of the reads are counted} -body {
    dict get [figures isolation [case isolation_first.txt] [case isolation_wrong.expect]] errors
} -result 2

test isolation-1.5 {default paths from SIGNOFF_DIR and the working folder} -setup {
    set folder [file join $scratch run]
    file mkdir [file join $folder bench]
    file copy [case isolation_last.txt] [file join $folder isolation.txt]
    file copy [case isolation.expect] [file join $folder bench isolation.expect]
    set env(SIGNOFF_DIR) $folder
    set here [pwd]
    cd $folder
} -body {
    set result [figures isolation]
    lmap name {deviation_mv ag_max_mv ag_lift_mv errors} {dict get $result $name}
} -cleanup {
    cd $here
    unset env(SIGNOFF_DIR)
    file delete -force $folder
} -match near -result {45 120 70 0}

# Failures
test isolation-2.1 {WLE that never falls} -body {
    failure isolation [case isolation_nofall.txt] [case isolation.expect]
} -match glob -result {*never falls*}

test isolation-2.2 {WLE that never rises} -body {
    failure isolation [case isolation_nowle.txt] [case isolation.expect]
} -match glob -result {*never rises*}

test isolation-2.3 {missing bit-line} -body {
    failure isolation [case isolation_nobl7.txt] [case isolation.expect]
} -match glob -result {*no vector v(xram.xcore.bl7)*}

test isolation-2.4 {missing waveform file} -body {
    failure isolation [case isolation_none.txt] [case isolation.expect]
} -match glob -result {*no readable file*}

test isolation-2.5 {value that is not a number} -body {
    failure isolation [case isolation_garbled.txt] [case isolation.expect]
} -match glob -result {*not a number*}

test isolation-2.6 {row cut short} -body {
    failure isolation [case isolation_short.txt] [case isolation.expect]
} -match glob -result {*fields, expected*}

test isolation-2.7 {schedule without reads} -body {
    failure isolation [case isolation_first.txt] [case isolation_empty.expect]
} -match glob -result {*no samples*}

test isolation-2.8 {missing schedule} -body {
    failure isolation [case isolation_first.txt] [case isolation_none.expect]
} -match glob -result {*no readable schedule*}

test isolation-2.9 {VPC not given} -setup {
    unset env(SIGNOFF_VPC)
} -body {
    failure isolation [case isolation_first.txt] [case isolation.expect]
} -cleanup {
    set env(SIGNOFF_VPC) 0.8
} -match glob -result {*SIGNOFF_VPC*}

test isolation-2.10 {no waveform file and no SIGNOFF_DIR} -body {
    failure isolation
} -match glob -result {*SIGNOFF_DIR*}

cleanupTests
file delete -force $scratch
