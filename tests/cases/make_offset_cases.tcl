#!/usr/bin/env tclsh
# Generator of the offset test cases: writes tests/cases/offset_*.txt

set here [file dirname [info script]]

# A staircase of sense cycles: the differential input steps by step_mv a cycle
# from start_mv, and Q reads 1 where the input lies above flip_mv
proc staircase {path start_mv flip_mv {step_mv 1} {cycles 20}} {
    set out [open $path w]
    puts $out "time v(sae) v(dla) v(dlb) v(q)"
    set q 0
    for {set k 0} {$k < $cycles} {incr k} {
        set t0 [expr {$k * 10e-9}]
        set difference [expr {($start_mv + $step_mv * $k) * 1e-3}]
        set dla [expr {0.8 + $difference / 2}]
        set dlb [expr {0.8 - $difference / 2}]
        set decision [expr {$difference * 1e3 > $flip_mv ? 1.8 : 0.0}]
        foreach {dt sae qv} [list 0 0 $q 2e-9 0 $q 2.1e-9 1.8 $q 3e-9 1.8 $decision 6e-9 1.8 $decision 6.1e-9 0 $decision] {
            puts $out [format "%.6e %.4f %.6f %.6f %.4f" [expr {$t0 + $dt}] $sae $dla $dlb $qv]
        }
        set q $decision
    }
    close $out
}

staircase [file join $here offset_plus5.txt] -10 5.5
staircase [file join $here offset_minus5.txt] -10 -4.5
staircase [file join $here offset_noflip.txt] -10 50
staircase [file join $here offset_down.txt] 10 5.5 -1

# Decisions given one by one, for the chattering flip and the broken files
proc decisions {path start_mv step_mv values {columns {v(sae) v(dla) v(dlb) v(q)}} {high 1.8}} {
    set out [open $path w]
    puts $out "time $columns"
    set q 0
    set k 0
    foreach value $values {
        set t0 [expr {$k * 10e-9}]
        set difference [expr {($start_mv + $step_mv * $k) * 1e-3}]
        set dla [expr {0.8 + $difference / 2}]
        set dlb [expr {0.8 - $difference / 2}]
        set decision [expr {$value * $high}]
        foreach {dt sae qv} [list 0 0 $q 2e-9 0 $q 2.1e-9 1.8 $q 3e-9 1.8 $decision 6e-9 1.8 $decision 6.1e-9 0 $decision] {
            set row [format "%.6e %.4f %.6f %.6f" [expr {$t0 + $dt}] $sae $dla $dlb]
            if {[llength $columns] == 4} {
                append row [format " %.4f" $qv]
            }
            puts $out $row
        }
        set q $decision
        incr k
    }
    close $out
}

# Inputs -3 to 2 mV deciding 0 0 1 0 1 1: three zeros put the flip at -0.5 mV,
# while the first change alone would read -1.5 mV
decisions [file join $here offset_chatter_up.txt] -3 1 {0 0 1 0 1 1}
decisions [file join $here offset_chatter_down.txt] 2 -1 {1 1 0 1 0 0}
decisions [file join $here offset_noq.txt] -3 1 {0 0 0 1 1 1} {v(sae) v(dla) v(dlb)}
decisions [file join $here offset_midq.txt] -3 1 {0 0 0 1 1 1} {v(sae) v(dla) v(dlb) v(q)} 0.5

set out [open [file join $here offset_garbled.txt] w]
puts $out "time v(sae) v(dla) v(dlb) v(q)"
puts $out "0 0 0.8 0.8 0"
puts $out "1e-9 zero 0.8 0.8 0"
close $out
