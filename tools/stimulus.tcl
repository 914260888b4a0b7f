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
    if {$clock eq "run"} {
        puts $deck "vclk clk_src 0 pulse(0 {vdd} [format %.8g $period] $edge $edge [format %.8g [expr {$period / 2 - $edge}]] [format %.8g $period])"
    } else {
        puts $deck "vclk clk_src 0 0"
    }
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
