# Tests of meas/standby.tcl

package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] standby-test-[pid]]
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

# Known answers. Over the last 500 ns one macro draws 1.0 to 1.4 uA from VDD
# and sinks 0.3 uA into VPC, the other draws 0.8 and 0.1 uA.
test standby-1.1 {larger current in the all-0 macro} -body {
    set result [figures standby [case standby_first.txt]]
    lmap name {i_standby0_ua i_standby1_ua i_standby_ua} {dict get $result $name}
} -match near -result {1.5 0.9 1.5}

test standby-1.2 {larger current in the all-1 macro} -body {
    set result [figures standby [case standby_last.txt]]
    lmap name {i_standby0_ua i_standby1_ua i_standby_ua} {dict get $result $name}
} -match near -result {0.9 1.5 1.5}

test standby-1.3 {default path from SIGNOFF_DIR} -setup {
    set folder [file join $scratch run]
    file mkdir $folder
    file copy [case standby_last.txt] [file join $folder standby.txt]
    set env(SIGNOFF_DIR) $folder
} -body {
    dict get [figures standby] i_standby_ua
} -cleanup {
    unset env(SIGNOFF_DIR)
    file delete -force $folder
} -match near -result 1.5

# Failures
test standby-2.1 {run shorter than 1 us} -body {
    failure standby [case standby_halfrun.txt]
} -match glob -result {*less than 1e-6 s*}

test standby-2.2 {missing VPC current} -body {
    failure standby [case standby_novpc1.txt]
} -match glob -result {*no vector i(vpc1)*}

test standby-2.3 {missing waveform file} -body {
    failure standby [case standby_none.txt]
} -match glob -result {*no readable file*}

test standby-2.4 {value that is not a number} -body {
    failure standby [case standby_garbled.txt]
} -match glob -result {*not a number*}

test standby-2.5 {row cut short} -body {
    failure standby [case standby_short.txt]
} -match glob -result {*fields, expected*}

test standby-2.6 {no waveform file and no SIGNOFF_DIR} -body {
    failure standby
} -match glob -result {*SIGNOFF_DIR*}

test standby-2.7 {too many arguments} -body {
    failure standby [case standby_first.txt] [case standby_last.txt]
} -match glob -result {usage:*}

cleanupTests
file delete -force $scratch
