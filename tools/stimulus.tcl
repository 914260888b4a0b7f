# Pin stimulus shared by the deck generators

proc level {bit} {
    return [expr {$bit ? "{vdd}" : 0}]
}

proc seconds {t} {
    return [format %.8g $t]
}

# A pin's source: one value a cycle, changing at the falling clock edge
proc pwl {values} {
    global period edge
    set points "0 [level [lindex $values 0]]"
    set previous [lindex $values 0]
    set index 0
    foreach value $values {
        if {$value != $previous} {
            set t [expr {($index + 0.5) * $period}]
            append points " [seconds $t] [level $previous] [seconds [expr {$t + $edge}]] [level $value]"
            set previous $value
        }
        incr index
    }
    return $points
}

# Cycles are {kind cen wen address data}, kind one of reset, idle, read, write.
# The clock rises at (index + 1) periods, and the reset is held over the first
# unless a PWL for RSTN is given.
proc pin_sources {deck cycles {clock run} {reset ""} {note ""}} {
    global period edge
    set signals [dict create cen {} wen {}]
    foreach cycle $cycles {
        lassign $cycle kind cen wen address data
        dict lappend signals cen $cen
        dict lappend signals wen $wen
        for {set i 0} {$i < 6} {incr i} { dict lappend signals a$i [expr {($address >> $i) & 1}] }
        for {set i 0} {$i < 4} {incr i} { dict lappend signals d$i [expr {($data >> $i) & 1}] }
    }
    puts $deck "* pins from sources through kit buffers on their own supply"
    if {$note ne ""} {
        puts $deck $note
    }
    puts $deck "vpin vpin 0 {vdd}"
    clock_source $deck $clock [llength $cycles]
    if {$reset eq ""} {
        set reset "0 0 [seconds [expr {1.5 * $period}]] 0 [seconds [expr {1.5 * $period + $edge}]] {vdd}"
    }
    puts $deck "vrstn rstn_src 0 pwl($reset)"
    dict for {signal values} $signals {
        puts $deck "v$signal ${signal}_src 0 pwl([pwl $values])"
    }
    foreach pin {clk rstn cen wen a0 a1 a2 a3 a4 a5 d0 d1 d2 d3} {
        puts $deck "xpin_$pin ${pin}_src $pin vpin 0 gr_pin"
    }
}

# The clock as a PWL with a corner at each end of every edge, one rising edge a
# cycle. ngspice stepped across whole 100 ps edges of a PULSE clock, 140 to
# 200 ps in one step, at a few edges of the pattern decks at fs and ss, where
# it had lost the corner at the end of the rise, and a sequencer flop then
# missed its state. A PWL corner is always a breakpoint.
proc clock_source {deck clock edges} {
    global period edge
    if {$clock ne "run"} {
        puts $deck "vclk clk_src 0 0"
        return
    }
    puts $deck "vclk clk_src 0 pwl(0 0"
    for {set k 1} {$k <= $edges} {incr k} {
        set rise [expr {$k * $period}]
        set fall [expr {$rise + $period / 2}]
        puts $deck "+ [seconds $rise] 0 [seconds [expr {$rise + $edge}]] {vdd} [seconds $fall] {vdd} [seconds [expr {$fall + $edge}]] 0"
    }
    puts $deck "+ )"
}

# gr_core's control bus from sources through kit buffers, one access a cycle
# from the second: {read ADDRESS 0} or {write ADDRESS DATA}. Address and data
# change 0.5 ns after the cycle starts, the enables open 1 ns later and close
# at mid-cycle, as the sequencer drives them.
proc core_controls {deck accesses {supply vpin}} {
    global period
    set signals [dict create]
    set held [dict create]
    foreach net {ra0 ra1 ra2 ra3 ca0 ca1 wle cse rden we dw0 dw1 dw2 dw3} {
        dict set signals $net "0 0"
        dict set held $net 0
    }
    dict set signals dlpre "0 {vdd}"
    set index 1
    foreach access $accesses {
        lassign $access kind address data
        set t0 [expr {$index * $period}]
        set bits [dict create ra0 [expr {($address >> 2) & 1}] ra1 [expr {($address >> 3) & 1}] \
            ra2 [expr {($address >> 4) & 1}] ra3 [expr {($address >> 5) & 1}] \
            ca0 [expr {$address & 1}] ca1 [expr {($address >> 1) & 1}]]
        if {$kind eq "write"} {
            for {set i 0} {$i < 4} {incr i} { dict set bits dw$i [expr {($data >> $i) & 1}] }
            set enables {wle cse we}
        } else {
            set enables {wle cse rden}
        }
        dict for {net bit} $bits {
            set old [level [dict get $held $net]]
            dict append signals $net " [format %.8g [expr {$t0 + 0.4e-9}]] $old [format %.8g [expr {$t0 + 0.5e-9}]] [level $bit]"
            dict set held $net $bit
        }
        foreach net $enables {
            dict append signals $net " [format %.8g [expr {$t0 + 1.4e-9}]] 0 [format %.8g [expr {$t0 + 1.5e-9}]] {vdd}"
            dict append signals $net " [format %.8g [expr {$t0 + 50e-9}]] {vdd} [format %.8g [expr {$t0 + 50.1e-9}]] 0"
        }
        dict append signals dlpre " [format %.8g [expr {$t0 + 1.4e-9}]] {vdd} [format %.8g [expr {$t0 + 1.5e-9}]] 0"
        dict append signals dlpre " [format %.8g [expr {$t0 + 50e-9}]] 0 [format %.8g [expr {$t0 + 50.1e-9}]] {vdd}"
        incr index
    }
    puts $deck "* controls from sources through kit buffers on their own supply"
    puts $deck "$supply $supply 0 {vdd}"
    dict for {net points} $signals {
        puts $deck "v$net ${net}_src 0 pwl($points)"
        puts $deck "xpin_$net ${net}_src $net $supply 0 gr_pin"
    }
}

# Cell starting values, given as {Q-node bit ...}. ngspice pays, in every
# iteration of an operating point, a pass over all the circuit's nodes for each
# .ic node, which took minutes in the macro decks. So in a run that solves an
# operating point each Q is pulled to its value through 1 kohm instead, by a
# source whose strength START falls to zero in the first picosecond, and every
# cell runs free from then on. The cell's own inverter sets QB. A run that
# starts from uic skips the operating point and sets Q and QB by .ic, because a
# cell with both nodes at 0 is a race.
proc start_values {deck cells {uic 0} {supply vdd}} {
    if {$uic} {
        foreach {node bit} $cells {
            puts $deck ".ic v($node)=[level $bit] v(${node}b)=[level [expr {1 - $bit}]]"
        }
        return
    }
    puts $deck "vstart start 0 pwl(0 1 1p 0)"
    set index 0
    foreach {node bit} $cells {
        if {$bit} {
            puts $deck "bstart$index $node 0 i = 1m * v(start) * (v($node) - v($supply))"
        } else {
            puts $deck "bstart$index $node 0 i = 1m * v(start) * v($node)"
        }
        incr index
    }
}

proc supplies {deck {suffix ""}} {
    puts $deck "* supplies through 10 ohm"
    puts $deck "vdd$suffix vdd_src$suffix 0 {vdd}"
    puts $deck "rvdd$suffix vdd_src$suffix vdd$suffix 10"
    puts $deck "vpc$suffix vpc_src$suffix 0 {vpc}"
    puts $deck "rvpc$suffix vpc_src$suffix vpc$suffix 10"
}

proc loads {deck {suffix ""}} {
    puts $deck "* each output loads a flop input and 20 fF"
    for {set i 0} {$i < 4} {incr i} {
        puts $deck "xload$i$suffix q$i$suffix vpin 0 gr_qload"
    }
}

# The kit cells' latches and the sense latch keep the operating point from
# converging directly, so decks that solve one go straight to gmin stepping.
proc gmin_first {deck} {
    puts $deck ".options noopiter"
}

# Gear integration in every deck. With the trapezoidal rule and a 10 ns
# largest step, ngspice flipped three half-selected '0's in one 3 ns step of
# the pattern deck while nothing drove them, and turned a StrongARM over in a
# 0.4 ns step through its regeneration. Both sit below the charge tolerance,
# so their error never limits the step. Gear at the default tolerances keeps
# both right with no step guard (doc/pattern_tt.md, doc/convergence.md).
#
# With a width, the save and wrdata lines are folded there with "+".
proc control {deck stop saves wavefile {step 50p} {largest 2n} {start ""} {width 0}} {
    puts $deck ""
    puts $deck ".options method=gear"
    puts $deck ".control"
    puts $deck "set num_threads=1"
    puts $deck "set wr_singlescale"
    puts $deck "set wr_vecnames"
    puts $deck [wrap "save [regsub -all {i\(([^)]+)\)} $saves {\1#branch}]" $width]
    puts $deck [string trimright "tran $step [format %.8g $stop] 0 $largest $start"]
    puts $deck [wrap "wrdata $wavefile $saves" $width]
    puts $deck ".endc"
    puts $deck ".end"
}

# A long line folded at the width with "+" continuations, or left whole at 0
proc wrap {text {width 100}} {
    if {$width <= 0} {
        return $text
    }
    set lines {}
    set line ""
    foreach word $text {
        if {[string length "$line $word"] > $width} {
            lappend lines $line
            set line "+"
        }
        append line " " $word
    }
    lappend lines $line
    return [string trimleft [join $lines \n]]
}
