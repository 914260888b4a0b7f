# Tests of meas/bank.tcl

package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] bank-test-[pid]]
file mkdir $scratch
set env(SIGNOFF_VDD) 1.8
unset -nocomplain env(SIGNOFF_DIR)

# Exit code, standard output and standard error of the measurement
proc measure {args} {
    set output [file join $::scratch stdout]
    set errors [file join $::scratch stderr]
    set code 0
    if {[catch {exec [info nameofexecutable] [file join $::root meas bank.tcl] {*}$args >$output 2>$errors} message options]} {
        lassign [dict get $options -errorcode] kind process code
        if {$kind ne "CHILDSTATUS"} {
            return -options $options $message
        }
    }
    return [list $code [viewFile $output] [viewFile $errors]]
}

# Figures of a run that must succeed
proc figures {args} {
    lassign [measure {*}$args] code output errors
    if {$code != 0} {
        error "bank exited with $code: $errors"
    }
    set result {}
    foreach line [split $output \n] {
        if {![regexp {^(\w+) = (\S+)$} $line -> name value]} {
            error "bank printed '$line'"
        }
        dict set result $name $value
    }
    return $result
}

# Message of a run that must fail with exit 1 and print no figure
proc failure {args} {
    lassign [measure {*}$args] code output errors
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

proc case {name} {
    return [file join $::cases $name]
}

proc access_figures {wave {schedule bank.expect}} {
    set result [figures [case $wave] [case bank.cycles] [case $schedule]]
    lmap name {e_read1_first_pj e_write1_over0_pj e_max_pj errors idle_enable_mv} {dict get $result $name}
}

# Known answers. The costly access takes 3.112 pJ and the cheap one 1.731 pJ
# (the energy cases), and Q holds through the write.
test bank-1.1 {costly access first} -body {
    access_figures bank_first.txt
} -match near -result {3.112 1.731 3.112 0 0}

test bank-1.2 {costly access last} -body {
    access_figures bank_last.txt
} -match near -result {1.731 3.112 3.112 0 0}

test bank-1.3 {Q that changes on the write counts its wrong bits} -body {
    lindex [access_figures bank_first.txt bank_wrong.expect] 3
} -result 2

# Idle enables. Array 1 is accessed at 200 ns, array 2 at 300 ns, arrays 0
# and 3 never.
test bank-2.1 {highest idle enable, higher glitch first} -body {
    lindex [access_figures bank_glitch_first.txt] 4
} -match near -result 350

test bank-2.2 {highest idle enable, higher glitch last} -body {
    lindex [access_figures bank_glitch_last.txt] 4
} -match near -result 350

test bank-2.3 {an array's own cycle and the supplies' rise are not idle, another array's cycle is} -body {
    lindex [access_figures bank_glitch_own.txt] 4
} -match near -result 50

# Standby: 1.2 uA from VDD and 0.3 uA into VPC
test bank-3.1 {standby current from both supplies} -body {
    dict get [figures standby [case bank_standby.txt]] i_standby_ua
} -match near -result 1.5

test bank-3.2 {default paths from SIGNOFF_DIR and the working folder} -setup {
    set folder [file join $scratch run]
    file mkdir [file join $folder bench]
    file copy [case bank_last.txt] [file join $folder bank.txt]
    file copy [case bank_standby.txt] [file join $folder bank_standby.txt]
    file copy [case bank.cycles] [file join $folder bench bank.cycles]
    file copy [case bank.expect] [file join $folder bench bank.expect]
    set env(SIGNOFF_DIR) $folder
    set here [pwd]
    cd $folder
} -body {
    list [dict get [figures] e_max_pj] [dict get [figures standby] i_standby_ua]
} -cleanup {
    cd $here
    unset env(SIGNOFF_DIR)
    file delete -force $folder
} -match near -result {3.112 1.5}

# Failures
test bank-4.1 {missing waveform file} -body {
    failure [case bank_none.txt] [case bank.cycles] [case bank.expect]
} -match glob -result {*no readable file*}

test bank-4.2 {missing access list} -body {
    failure [case bank_first.txt] [case bank_none.cycles] [case bank.expect]
} -match glob -result {*no readable access list*}

test bank-4.3 {access without its array} -body {
    failure [case bank_first.txt] [case bank_short.cycles] [case bank.expect]
} -match glob -result {*line 3 is not 'time label array'*}

test bank-4.4 {array outside the bank} -body {
    failure [case bank_first.txt] [case bank_array.cycles] [case bank.expect]
} -match glob -result {*holds '3e-07 write1_over0 4'*}

test bank-4.5 {missing enable of an array} -body {
    failure [case bank_nowe.txt] [case bank.cycles] [case bank.expect]
} -match glob -result {*no vector v(xbank.c3_we)*}

test bank-4.6 {schedule without samples} -body {
    failure [case bank_first.txt] [case bank.cycles] [case energy_empty.expect]
} -match glob -result {*no samples*}

test bank-4.7 {VDD not given} -setup {
    unset env(SIGNOFF_VDD)
} -body {
    failure [case bank_first.txt] [case bank.cycles] [case bank.expect]
} -cleanup {
    set env(SIGNOFF_VDD) 1.8
} -match glob -result {*SIGNOFF_VDD*}

test bank-4.8 {standby run too short to settle} -body {
    failure standby [case bank_standby_short.txt]
} -match glob -result {*lasts 8e-07 s, less than*}

test bank-4.9 {standby without its waveform file} -body {
    failure standby [case bank_standby_none.txt]
} -match glob -result {*no readable file*}

cleanupTests
file delete -force $scratch
