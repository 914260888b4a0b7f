#!/usr/bin/env tclsh
# Generator of the offset test cases: writes tests/cases/offset_*.txt

set here [file dirname [info script]]

# One sense cycle of 10 ns: SAE rises at 2.1 ns and the tail reaches the
# supply at 2.4 ns, so it crosses 80 % at 2.34 ns. The inputs hold `before`
# until 2.2 ns and `after` from 2.3 ns, as if the tail had kicked them.
proc cycle {out t0 before after q decision columns {high 1.8}} {
    set points [list 0 0 0 $before $q 2e-9 0 0 $before $q 2.1e-9 1.8 0 $before $q \
        2.2e-9 1.8 0.6 $before $q 2.3e-9 1.8 1.2 $after $q 2.4e-9 1.8 1.8 $after $q \
        3e-9 1.8 1.8 $after $decision 6e-9 1.8 1.8 $after $decision 6.1e-9 0 0 $after $decision]
    foreach {dt sae tail difference qv} $points {
        set row [format "%.6e %.4f %.6f %.6f" [expr {$t0 + $dt}] $sae \
            [expr {0.8 + $difference / 2}] [expr {0.8 - $difference / 2}]]
        if {"v(q)" in $columns} {
            append row [format " %.4f" [expr {$qv * $high / 1.8}]]
        }
        if {"v(xsense.tail)" in $columns} {
            append row [format " %.4f" $tail]
        }
        puts $out $row
    }
}

# Decisions given one by one; the input steps by step_mv a cycle from
# start_mv and the tail kick scales every input by kick
proc decisions {path start_mv step_mv values {columns {v(sae) v(dla) v(dlb) v(q) v(xsense.tail)}} {high 1.8} {kick 1}} {
    set out [open $path w]
    puts $out "time $columns"
    set q 0
    set k 0
    foreach value $values {
        set after [expr {($start_mv + $step_mv * $k) * 1e-3}]
        set before [expr {$after / $kick}]
        set decision [expr {$value * 1.8}]
        cycle $out [expr {$k * 10e-9}] $before $after $q $decision $columns $high
        set q $decision
        incr k
    }
    close $out
}

# A staircase whose Q reads 1 where the input lies above flip_mv
proc staircase {path start_mv flip_mv {step_mv 1} {cycles 20} {kick 1}} {
    set values {}
    for {set k 0} {$k < $cycles} {incr k} {
        lappend values [expr {$start_mv + $step_mv * $k > $flip_mv}]
    }
    decisions $path $start_mv $step_mv $values {v(sae) v(dla) v(dlb) v(q) v(xsense.tail)} 1.8 $kick
}

staircase [file join $here offset_plus5.txt] -10 5.5
staircase [file join $here offset_minus5.txt] -10 -4.5
staircase [file join $here offset_noflip.txt] -10 50
staircase [file join $here offset_down.txt] 10 5.5 -1

# The inputs sit at twice their final difference until the tail turns on: the
# flip must still read 5.5 mV, not the 11 mV that the SAE edge sees
staircase [file join $here offset_kick.txt] -10 5.5 1 20 0.5

# Inputs -3 to 2 mV deciding 0 0 1 0 1 1: three zeros put the flip at -0.5 mV,
# while the first change alone would read -1.5 mV
decisions [file join $here offset_chatter_up.txt] -3 1 {0 0 1 0 1 1}
decisions [file join $here offset_chatter_down.txt] 2 -1 {1 1 0 1 0 0}
decisions [file join $here offset_noq.txt] -3 1 {0 0 0 1 1 1} {v(sae) v(dla) v(dlb) v(xsense.tail)}
decisions [file join $here offset_notail.txt] -3 1 {0 0 0 1 1 1} {v(sae) v(dla) v(dlb) v(q)}
decisions [file join $here offset_midq.txt] -3 1 {0 0 0 1 1 1} {v(sae) v(dla) v(dlb) v(q) v(xsense.tail)} 0.5

set out [open [file join $here offset_garbled.txt] w]
puts $out "time v(sae) v(dla) v(dlb) v(q) v(xsense.tail)"
puts $out "0 0 0.8 0.8 0 0"
puts $out "1e-9 zero 0.8 0.8 0 0"
close $out
