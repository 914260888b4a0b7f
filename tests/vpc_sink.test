# Tests of tools/vpc_sink.tcl on the energy cases

package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] vpc-sink-test-[pid]]
file mkdir $scratch

proc run {args} {
    set output [file join $::scratch stdout]
    set errors [file join $::scratch stderr]
    set code 0
    if {[catch {exec [info nameofexecutable] [file join $::root tools vpc_sink.tcl] {*}$args >$output 2>$errors} message options]} {
        lassign [dict get $options -errorcode] kind process code
        if {$kind ne "CHILDSTATUS"} {
            return -options $options $message
        }
    }
    return [list $code [viewFile $output] [viewFile $errors]]
}

proc figures {args} {
    lassign [run {*}$args] code output errors
    if {$code != 0} {
        error "vpc_sink exited with $code: $errors"
    }
    set result {}
    foreach line [split $output \n] {
        if {![regexp {^(\w+) = (\S+)$} $line -> name value]} {
            error "vpc_sink printed '$line'"
        }
        dict set result $name $value
    }
    return $result
}

proc failure {args} {
    lassign [run {*}$args] code output errors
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
        if {![string is double -strict $got] || abs($got - $want) > 1e-3 * max(abs($want), 1e-3)} {
            return 0
        }
    }
    return 1
}
customMatch near near

proc charges {result label} {
    lmap part {drawn sunk net_sunk} {dict get $result q_${label}_${part}_pc}
}

# Known answers. In the costly access VPC delivers 0.4 pC and takes back
# 0.8 pC, and in the cheap one it delivers 0.2 pC and takes nothing back.
test vpc_sink-1.1 {costly access first} -body {
    set result [figures [file join $cases energy_first.txt] [file join $cases energy.cycles]]
    concat [charges $result read0_after1] [charges $result write1_over0] [dict get $result q_sunk_max_pc] [dict get $result i_sunk_max_ua]
} -match near -result {0.4 0.8 0.4 0.2 0 -0.2 0.8 8}

test vpc_sink-1.2 {costly access last} -body {
    set result [figures [file join $cases energy_last.txt] [file join $cases energy.cycles]]
    concat [charges $result read0_after1] [charges $result write1_over0] [dict get $result q_sunk_max_pc]
} -match near -result {0.2 0 -0.2 0.4 0.8 0.4 0.8}

test vpc_sink-1.3 {doubled currents give doubled charges} -body {
    set result [figures [file join $cases energy_double.txt] [file join $cases energy.cycles]]
    concat [charges $result read0_after1] [dict get $result q_sunk_max_pc]
} -match near -result {0.8 1.6 0.8 1.6}

test vpc_sink-2.1 {missing VPC current} -body {
    failure [file join $cases energy_noipc.txt] [file join $cases energy.cycles]
} -match glob -result {*no vector i(vpc)*}

test vpc_sink-2.2 {missing waveform file} -body {
    failure [file join $cases energy_none.txt] [file join $cases energy.cycles]
} -match glob -result {*no readable file*}

test vpc_sink-2.3 {access window past the end of the run} -body {
    failure [file join $cases energy_first.txt] [file join $cases energy_late.cycles]
} -match glob -result {*outside the run*}

test vpc_sink-2.4 {value that is not a number} -body {
    failure [file join $cases energy_garbled.txt] [file join $cases energy.cycles]
} -match glob -result {*not a number*}

test vpc_sink-2.5 {no waveform named} -body {
    failure
} -match glob -result {*usage*}

cleanupTests
file delete -force $scratch
