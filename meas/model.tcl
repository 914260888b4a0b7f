# Parameters of the real-number model from its block benches, and its
# agreement with the transistor energy deck

source [file join [file dirname [info script]] wave.tcl]

namespace eval model {
    variable period 100e-9
}

# Charge that each source delivers in each window, in C: a dictionary
# label -> source -> charge. Windows are {start label} and last one period.
proc model::charges {data sources windows} {
    variable period
    set end [lindex [wave::column $data time] end]
    set result [dict create]
    foreach window $windows {
        lassign $window start label
        set stop [expr {$start + $period}]
        if {$stop > $end} {
            error "model: window $label ends at $stop s, after the run ($end s)"
        }
        foreach source $sources {
            dict set result $label $source [wave::integrate $data $source $start $stop]
        }
    }
    return $result
}

# Delay from a rising edge of one node to the next crossing of another, both
# at half the supply, inside one window
proc model::delay {data from to level start stop} {
    set begin [lindex [wave::crossings $data $from $level rise $start $stop] 0]
    if {$begin eq ""} {
        error "model: $from does not rise through $level V between $start and $stop s"
    }
    set finish [lindex [wave::crossings $data $to $level either $start $stop] 0]
    if {$finish eq ""} {
        error "model: $to does not cross $level V between $start and $stop s"
    }
    if {$finish < $begin} {
        error "model: $to crosses at $finish s, before $from rises at $begin s"
    }
    return [expr {$finish - $begin}]
}

# Deepest dip of a line below a level inside a window, in V, never negative
proc model::dip {data name level start stop} {
    return [expr {max(0.0, $level - [wave::minimum $data $name $start $stop])}]
}

proc model::get {charges label source} {
    if {![dict exists $charges $label $source]} {
        error "model: no charge of $source in window $label"
    }
    return [dict get $charges $label $source]
}

proc model::sum {charges label sources} {
    set total 0.0
    foreach source $sources {
        set total [expr {$total + [get $charges $label $source]}]
    }
    return $total
}

# Effective capacitances from the core and sequencer block benches. The core
# bench reads 0000 after 1111 (Q falls), writes 1111 over 0000 and reads 1111
# after 0000 (Q rises), so the difference between its two reads is the charge
# of four rising outputs. Lines gives the data-lines' mean dip below VPC and
# rise above it, per slice, for a read of each value.
proc model::parameters {core sequencer vdd vpc lines} {
    if {$vdd <= $vpc} {
        error "model: VDD $vdd V is not above VPC $vpc V"
    }
    set senses {i(vsense0) i(vsense1) i(vsense2) i(vsense3)}
    set drivers {i(vwdrv0) i(vwdrv1) i(vwdrv2) i(vwdrv3)}
    set p [dict create vdd $vdd vpc $vpc]
    foreach name {dip_read0 rise_read0 dip_read1 rise_read1} {
        if {![dict exists $lines $name]} {
            error "model: no $name of the data-lines"
        }
        dict set p $name [dict get $lines $name]
    }

    set rowdec 0.0
    foreach label {read0_after1 write1_over0 read1_after0} {
        set rowdec [expr {$rowdec + [get $core $label i(vrowdec)]}]
    }
    dict set p c_wordline [expr {$rowdec / 3.0 / $vdd}]
    dict set p c_select_read [expr {([get $core read0_after1 i(vcoldec)] + [get $core read1_after0 i(vcoldec)]) / 2.0 / $vdd}]
    dict set p c_select_write [expr {[get $core write1_over0 i(vcoldec)] / $vdd}]
    dict set p c_timer [expr {([get $core read0_after1 i(vtimer)] + [get $core read1_after0 i(vtimer)]) / 2.0 / $vdd}]
    dict set p c_timer_write [expr {[get $core write1_over0 i(vtimer)] / $vdd}]
    dict set p c_assist [expr {[get $core write1_over0 i(vassist)] / $vdd}]

    set falling [sum $core read0_after1 $senses]
    set rising [sum $core read1_after0 $senses]
    dict set p c_sense [expr {$falling / 4.0 / $vdd}]
    dict set p c_sense_write [expr {[sum $core write1_over0 $senses] / 4.0 / $vdd}]
    dict set p c_out [expr {max(0.0, $rising - $falling) / 4.0 / $vdd}]
    dict set p c_dataline [expr {[sum $core write1_over0 $drivers] / 4.0 / ($vdd * ($vdd - $vpc))}]
    dict set p c_cell [expr {[get $core write1_over0 i(varray)] / 4.0 / $vdd}]

    dict set p c_seq_read [expr {([get $sequencer read i(vseq)] + [get $sequencer read_again i(vseq)]) / 2.0 / $vdd}]
    dict set p c_seq_write [expr {[get $sequencer write i(vseq)] / $vdd}]
    dict set p c_seq_idle [expr {[get $sequencer idle i(vseq)] / $vdd}]
    dict for {name value} $p {
        if {![string is double -strict $value] || $value < 0} {
            error "model: parameter $name is $value"
        }
    }
    return $p
}

# Mean dip below and rise above VPC of the data-lines of every slice, both
# halves, over the first half of each window
proc model::lines {data vpc windows} {
    variable period
    set result [dict create]
    foreach window $windows {
        lassign $window start label
        set stop [expr {$start + $period / 2}]
        set dip 0.0
        set rise 0.0
        for {set s 0} {$s < 4} {incr s} {
            foreach half {a b} {
                set dip [expr {$dip + [model::dip $data v(dl$half$s) $vpc $start $stop]}]
                set rise [expr {$rise + max(0.0, [wave::maximum $data v(dl$half$s) $start $stop] - $vpc)}]
            }
        }
        dict set result dip_$label [expr {$dip / 4.0}]
        dict set result rise_$label [expr {$rise / 4.0}]
    }
    return $result
}

# Model figures printed by the Icarus bench, 'name = value' a line
proc model::figures {text} {
    set result [dict create]
    foreach line [split $text \n] {
        if {[regexp {^\s*(\w+)\s*=\s*(\S+)\s*$} $line -> name value]} {
            if {![string is double -strict $value]} {
                error "model: $name is '$value'"
            }
            dict set result $name $value
        }
    }
    return $result
}

# Error of the model's worst access energy against the transistors, in percent
proc model::error_pct {model spice} {
    if {$spice <= 0} {
        error "model: transistor energy $spice pJ is not positive"
    }
    return [expr {100.0 * abs($model - $spice) / $spice}]
}
