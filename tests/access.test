# Tests of meas/access.tcl

package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] access-test-[pid]]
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
test access-1.1 {slowest bit, WLE and sense in the first read} -body {
    set result [figures access [case access_first.txt] [case access.expect]]
    lmap name {tacc_ns clk_to_wle_ns ag_to_sae_ns} {dict get $result $name}
} -match near -result {10.5 2.6 5.5}

test access-1.2 {slowest bit, WLE and sense in the last read} -body {
    set result [figures access [case access_last.txt] [case access.expect]]
    lmap name {tacc_ns clk_to_wle_ns ag_to_sae_ns} {dict get $result $name}
} -match near -result {10.5 2.6 5.5}

test access-1.3 {a bit that glitches is timed at its last crossing} -body {
    dict get [figures access [case access_glitch.txt] [case access.expect]] tacc_ns
} -match near -result 11.2

test access-1.4 {a read that changes no bit gives no access time} -body {
    set result [figures access [case access_quiet.txt] [case access.expect]]
    lmap name {tacc_ns clk_to_wle_ns ag_to_sae_ns} {dict get $result $name}
} -match near -result {9.8 2.6 5.5}

test access-1.5 {default paths from SIGNOFF_DIR and the working folder} -setup {
    set folder [file join $scratch run]
    file mkdir [file join $folder bench]
    file copy [case access_last.txt] [file join $folder access.txt]
    file copy [case access.expect] [file join $folder bench access.expect]
    set env(SIGNOFF_DIR) $folder
    set here [pwd]
    cd $folder
} -body {
    set result [figures access]
    lmap name {tacc_ns clk_to_wle_ns ag_to_sae_ns} {dict get $result $name}
} -cleanup {
    cd $here
    unset env(SIGNOFF_DIR)
    file delete -force $folder
} -match near -result {10.5 2.6 5.5}

# Failures
test access-2.1 {output bit that never moves} -body {
    failure access [case access_stuck.txt] [case access.expect]
} -match glob -result {*q1 of read_58 is not 0*}

test access-2.2 {SAE that never rises} -body {
    failure access [case access_nosae.txt] [case access.expect]
} -match glob -result {*sae*never crosses*}

test access-2.3 {missing access gate of the selected cell} -body {
    failure access [case access_noag.txt] [case access.expect]
} -match glob -result {*no vector v(xram.xcore.xarray.xc1_1_ag)*}

test access-2.4 {label without an address} -body {
    failure access [case access_first.txt] [case access_badlabel.expect]
} -match glob -result {*idle_holds_q*no word address*}

test access-2.5 {schedule without reads} -body {
    failure access [case access_first.txt] [case access_empty.expect]
} -match glob -result {*no samples*}

test access-2.6 {missing waveform file} -body {
    failure access [case access_none.txt] [case access.expect]
} -match glob -result {*no readable file*}

test access-2.7 {value that is not a number} -body {
    failure access [case access_garbled.txt] [case access.expect]
} -match glob -result {*not a number*}

test access-2.8 {row cut short} -body {
    failure access [case access_short.txt] [case access.expect]
} -match glob -result {*fields, expected*}

test access-2.9 {VDD not given} -setup {
    unset env(SIGNOFF_VDD)
} -body {
    failure access [case access_first.txt] [case access.expect]
} -cleanup {
    set env(SIGNOFF_VDD) 1.8
} -match glob -result {*SIGNOFF_VDD*}

test access-2.10 {no waveform file and no SIGNOFF_DIR} -body {
    failure access
} -match glob -result {*SIGNOFF_DIR*}

cleanupTests
file delete -force $scratch
