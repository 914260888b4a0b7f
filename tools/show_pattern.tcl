#!/usr/bin/env tclsh
# Prints each word that a pattern run read back, against the value written
#   tclsh tools/show_pattern.tcl WAVEFILE SCHEDULE VDD

source [file join [file dirname [info script]] .. meas pattern.tcl]

lassign $argv wavefile schedule vdd
if {[llength $argv] != 3 || ![string is double -strict $vdd]} {
    puts stderr "usage: show_pattern.tcl WAVEFILE SCHEDULE VDD"
    exit 2
}
proc show {wavefile schedule vdd} {
    set data [wave::read $wavefile]
    set total 0
    foreach row [read_schedule $schedule] {
        lassign $row t expected label
        lassign [count_errors $data [list $row] $vdd] errors failed
        set read ""
        for {set bit 3} {$bit >= 0} {incr bit -1} {
            set level [wave::at $data v(q$bit) $t]
            append read [expr {$level > 0.7 * $vdd ? 1 : $level < 0.3 * $vdd ? 0 : "x"}]
        }
        puts [format "%-14s at %7.3f us  expected %s  read %s%s" $label [expr {$t * 1e6}] \
            [format %04b $expected] $read [expr {$errors ? "  $errors wrong" : ""}]]
        incr total $errors
    }
    puts "errors = $total"
}

if {[catch {show $wavefile $schedule $vdd} message]} {
    puts stderr $message
    exit 1
}
