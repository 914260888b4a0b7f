# Tests of meas/energy.tcl

package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] energy-test-[pid]]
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

set labels {read0_after1 write1_over0}

proc energies {result label} {
    lmap part {_vdd_pj _vpc_pj _pj} {dict get $result e_$label$part}
}

# Known answers. VDD delivers 1.8 pC and takes back 0.2 pC at 1.75 V in the
# costly access, VPC delivers 0.4 pC at 0.78 V and the 0.8 pC it takes back
# earns nothing. The cheap access draws 0.9 pC and 0.2 pC.
test energy-1.1 {costly access first} -body {
    set result [figures energy [case energy_first.txt] [case energy.cycles] [case energy.expect]]
    concat [energies $result read0_after1] [energies $result write1_over0] [dict get $result e_max_pj] [dict get $result errors]
} -match near -result {2.8 0.312 3.112 1.575 0.156 1.731 3.112 0}

test energy-1.2 {costly access last} -body {
    set result [figures energy [case energy_last.txt] [case energy.cycles] [case energy.expect]]
    concat [energies $result read0_after1] [energies $result write1_over0] [dict get $result e_max_pj] [dict get $result errors]
} -match near -result {1.575 0.156 1.731 2.8 0.312 3.112 3.112 0}

test energy-1.3 {doubled currents give doubled energies} -body {
    set single [figures energy [case energy_first.txt] [case energy.cycles] [case energy.expect]]
    set double [figures energy [case energy_double.txt] [case energy.cycles] [case energy.expect]]
    lmap name {e_read0_after1_vdd_pj e_read0_after1_vpc_pj e_write1_over0_pj e_max_pj} {
        expr {[dict get $double $name] / [dict get $single $name]}
    }
} -match near -result {2 2 2 2}

test energy-1.4 {wrong bits of the reads are counted} -body {
    dict get [figures energy [case energy_first.txt] [case energy.cycles] [case energy_wrong.expect]] errors
} -result 4

test energy-1.5 {default paths from SIGNOFF_DIR and the working folder} -setup {
    set folder [file join $scratch run]
    file mkdir [file join $folder bench]
    file copy [case energy_last.txt] [file join $folder energy.txt]
    file copy [case energy.cycles] [file join $folder bench energy.cycles]
    file copy [case energy.expect] [file join $folder bench energy.expect]
    set env(SIGNOFF_DIR) $folder
    set here [pwd]
    cd $folder
} -body {
    set result [figures energy]
    list [dict get $result e_write1_over0_pj] [dict get $result e_max_pj]
} -cleanup {
    cd $here
    unset env(SIGNOFF_DIR)
    file delete -force $folder
} -match near -result {3.112 3.112}

# Failures
test energy-2.1 {access window past the end of the run} -body {
    failure energy [case energy_first.txt] [case energy_late.cycles] [case energy.expect]
} -match glob -result {*outside the run*}

test energy-2.2 {cycle list without accesses} -body {
    failure energy [case energy_first.txt] [case energy_empty.cycles] [case energy.expect]
} -match glob -result {*names no access*}

test energy-2.3 {label that cannot name a figure} -body {
    failure energy [case energy_first.txt] [case energy_badlabel.cycles] [case energy.expect]
} -match glob -result {*read0-after1*}

test energy-2.4 {missing VPC current} -body {
    failure energy [case energy_noipc.txt] [case energy.cycles] [case energy.expect]
} -match glob -result {*no vector i(vpc)*}

test energy-2.5 {schedule without reads} -body {
    failure energy [case energy_first.txt] [case energy.cycles] [case energy_empty.expect]
} -match glob -result {*no samples*}

test energy-2.6 {missing waveform file} -body {
    failure energy [case energy_none.txt] [case energy.cycles] [case energy.expect]
} -match glob -result {*no readable file*}

test energy-2.7 {missing cycle list} -body {
    failure energy [case energy_first.txt] [case energy_none.cycles] [case energy.expect]
} -match glob -result {*no readable cycle list*}

test energy-2.8 {value that is not a number} -body {
    failure energy [case energy_garbled.txt] [case energy.cycles] [case energy.expect]
} -match glob -result {*not a number*}

test energy-2.9 {row cut short} -body {
    failure energy [case energy_short.txt] [case energy.cycles] [case energy.expect]
} -match glob -result {*fields, expected*}

test energy-2.10 {VDD not given} -setup {
    unset env(SIGNOFF_VDD)
} -body {
    failure energy [case energy_first.txt] [case energy.cycles] [case energy.expect]
} -cleanup {
    set env(SIGNOFF_VDD) 1.8
} -match glob -result {*SIGNOFF_VDD*}

cleanupTests
file delete -force $scratch
