# Generator of the synthetic bank waveforms in tests/cases (tclsh tests/cases/make_bank_cases.tcl)

set here [file dirname [file normalize [info script]]]

# Value at t of a piecewise-linear waveform {t0 v0 t1 v1 ...}, flat outside it
proc pwl {points t} {
    lassign $points t0 v0
    if {$t <= $t0} {
        return $v0
    }
    foreach {t1 v1} [lrange $points 2 end] {
        if {$t <= $t1} {
            return [expr {$v0 + ($v1 - $v0) * ($t - $t0) / double($t1 - $t0)}]
        }
        set t0 $t1
        set v0 $v1
    }
    return $v0
}

# Trapezoids {start stop height ...} with 1 ns ramps, zero between them
proc bumps {shapes} {
    set points {0 0}
    foreach {start stop height} $shapes {
        lappend points $start 0 [expr {$start + 1}] $height [expr {$stop - 1}] $height $stop 0
    }
    return $points
}

# Writes a dictionary of vectors with points in ns, sampled at every
# breakpoint up to stop
proc write_wave {name vectors stop} {
    global here
    set times [list 0 $stop]
    dict for {vector points} $vectors {
        foreach {t value} $points {
            if {$t < $stop} {
                lappend times $t
            }
        }
    }
    set channel [open [file join $here $name] w]
    puts $channel [join [concat time [dict keys $vectors]] " "]
    foreach t [lsort -real -unique $times] {
        set row [list [format %.10g [expr {$t * 1e-9}]]]
        dict for {vector points} $vectors {
            lappend row [format %.6g [pwl $points $t]]
        }
        puts $channel [join $row " "]
    }
    close $channel
}

# Accesses: a read of array 1 at 200 ns and a write of array 2 at 300 ns,
# one costly and one cheap in the given order, with the supply currents of
# the energy cases: VDD at 1.75 V and VPC at 0.78 V, a costly access 3.112 pJ
# and a cheap one 1.731 pJ. Q reads 1111, then holds it through the write.
# Each array's enables open for 40 ns of its own cycle, and the glitches
# {array enable start height ...} add 10 ns bumps. The first access is at
# 200 ns, so a bump before 100 ns falls in the supplies' rise.
proc bank_case {order glitches} {
    set shapes [dict create \
        costly {vdd {10 20 -0.2e-3 30 35 0.05e-3} vpc {40 45 -0.1e-3 60 65 0.2e-3}} \
        cheap {vdd {10 20 -0.1e-3} vpc {40 45 -0.05e-3}}]
    set supply {150 160 -1e-3}
    set precharge {}
    foreach kind $order edge {200 300} {
        foreach {start stop height} [dict get $shapes $kind vdd] {
            lappend supply [expr {$edge + $start}] [expr {$edge + $stop}] $height
        }
        foreach {start stop height} [dict get $shapes $kind vpc] {
            lappend precharge [expr {$edge + $start}] [expr {$edge + $stop}] $height
        }
    }
    set vectors [dict create v(vdd) {0 1.75} v(vpc) {0 0.78} i(vdd) [bumps $supply] i(vpc) [bumps $precharge]]
    for {set bit 0} {$bit < 4} {incr bit} {
        dict set vectors v(q$bit) {0 0 210 0 211 1.8}
    }
    set opens [dict create 1 {rden 201} 2 {we 301}]
    for {set array 0} {$array < 4} {incr array} {
        foreach enable {wle rden we} {
            set shapes {}
            if {[dict exists $opens $array]} {
                lassign [dict get $opens $array] kind start
                if {$enable in [list wle $kind]} {
                    lappend shapes $start [expr {$start + 40}] 1.8
                }
            }
            foreach {target name start height} $glitches {
                if {$target == $array && $name eq $enable} {
                    lappend shapes $start [expr {$start + 10}] $height
                }
            }
            dict set vectors v(xbank.c${array}_$enable) [bumps $shapes]
        }
    }
    return $vectors
}

write_wave bank_first.txt [bank_case {costly cheap} {}] 400
write_wave bank_last.txt [bank_case {cheap costly} {}] 400
write_wave bank_glitch_first.txt [bank_case {costly cheap} {1 we 330 0.35 3 rden 250 0.12}] 400
write_wave bank_glitch_last.txt [bank_case {costly cheap} {1 we 330 0.12 3 rden 250 0.35}] 400
write_wave bank_glitch_own.txt [bank_case {costly cheap} {1 wle 260 0.9 0 we 120 0.05 3 rden 20 1.2}] 400
write_wave bank_nowe.txt [dict remove [bank_case {costly cheap} {}] v(xbank.c3_we)] 400

# Standby: 1.2 uA from VDD and 0.3 uA into VPC over the last 500 ns, after a
# start that draws far more, and a run too short to have settled
set vectors [dict create i(vdd) {0 -5e-5 900 -5e-5 1000 -1.2e-6} i(vpc) {0 2e-5 900 2e-5 1000 3e-7}]
write_wave bank_standby.txt $vectors 2100
write_wave bank_standby_short.txt $vectors 800
