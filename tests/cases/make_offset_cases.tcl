#!/usr/bin/env tclsh
# Generator of the offset test cases: writes tests/cases/offset_*.txt

set here [file dirname [info script]]

# One sense cycle of 10 ns: SAE rises at 2.1 ns and the tail reaches the
# supply at 2.4 ns, so it crosses 80 % at 2.34 ns. The inputs hold `before`
# until 2.2 ns and `after` from 2.3 ns, as if the tail had kicked them.
# With late set, Q keeps its old value through the SAE fall and changes 1 ns
# after it.
proc cycle {out t0 before after q decision columns {high 1.8} {late 0}} {
    set early [expr {$late ? $q : $decision}]
    set points [list 0 0 0 $before $q 2e-9 0 0 $before $q 2.1e-9 1.8 0 $before $q \
        2.2e-9 1.8 0.6 $before $q 2.3e-9 1.8 1.2 $after $q 2.4e-9 1.8 1.8 $after $q \
        3e-9 1.8 1.8 $after $early 6e-9 1.8 1.8 $after $early 6.1e-9 0 0 $after $early \
        7e-9 0 0 $after $decision]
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

    # Q holds its last decision past the read 4 ns after the SAE fall
    set row [format "%.6e %.4f %.6f %.6f" [expr {$k * 10e-9 + 5e-9}] 0 \
        [expr {0.8 + $after / 2}] [expr {0.8 - $after / 2}]]
    if {"v(q)" in $columns} {
        append row [format " %.4f" [expr {$q * $high / 1.8}]]
    }
    if {"v(xsense.tail)" in $columns} {
        append row [format " %.4f" 0]
    }
    puts $out $row
    close $out
}

# Inputs in any order, as a successive approximation takes them, each with
# its decision; late lists the cycles whose Q settles after the SAE fall
proc search {path inputs_mv values {late {}}} {
    set columns {v(sae) v(dla) v(dlb) v(q) v(xsense.tail)}
    set out [open $path w]
    puts $out "time $columns"
    set q 0
    set k 0
    foreach input $inputs_mv value $values {
        set after [expr {$input * 1e-3}]
        set decision [expr {$value * 1.8}]
        cycle $out [expr {$k * 10e-9}] $after $after $q $decision $columns 1.8 [expr {$k in $late}]
        set q $decision
        incr k
    }
    puts $out [format "%.6e 0 %.6f %.6f %.4f 0" [expr {$k * 10e-9 + 5e-9}] \
        [expr {0.8 + $after / 2}] [expr {0.8 - $after / 2}] $q]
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

# Flips at the first and the last step of the ramp: the true flip may lie
# anywhere beyond the end, so neither may read as a figure
staircase [file join $here offset_first.txt] -10 -9.5
staircase [file join $here offset_last.txt] -10 8.5
staircase [file join $here offset_last_down.txt] 10 -8.5 -1

# The second step decides the flip, one clean decision inside each end
staircase [file join $here offset_second.txt] -10 -8.5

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

# A search over -80 to 80 mV toward a flip at 13.1 mV: the nearest inputs
# are 12.5 mV (0) and 13.75 mV (1), so the flip reads 13.13 mV
search [file join $here offset_search.txt] {80 80 -80 -80 0 40 20 10 15 12.5 13.75} {1 1 0 0 0 1 1 0 1 0 1}

# The same search with the decisions at 10 and 12.5 mV reaching Q only after
# the SAE fall; read at the fall they would move the flip
search [file join $here offset_late.txt] {80 80 -80 -80 0 40 20 10 15 12.5 13.75} {1 1 0 0 0 1 1 0 1 0 1} {7 9}

set out [open [file join $here offset_garbled.txt] w]
puts $out "time v(sae) v(dla) v(dlb) v(q) v(xsense.tail)"
puts $out "0 0 0.8 0.8 0 0"
puts $out "1e-9 zero 0.8 0.8 0 0"
close $out
