# Generator of the synthetic waveform files in tests/cases (tclsh tests/cases/make_cases.tcl)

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

# High from each start to the matching stop, with 1 ns edges centred there
proc pulses {starts stops} {
    set points {0 0}
    foreach start $starts stop $stops {
        lappend points [expr {$start - 0.5}] 0 [expr {$start + 0.5}] 1.8 \
            [expr {$stop - 0.5}] 1.8 [expr {$stop + 0.5}] 0
    }
    return $points
}

# From initial to each value in turn, with 1 ns ramps centred on the times
proc steps {initial changes} {
    set points [list 0 $initial]
    set previous $initial
    foreach {t value} $changes {
        lappend points [expr {$t - 0.5}] $previous [expr {$t + 0.5}] $value
        set previous $value
    }
    return $points
}

# Trapezoids {start stop height ...} with 1 ns ramps, zero between them
proc bumps {shapes} {
    set points {0 0}
    foreach {start stop height} $shapes {
        lappend points $start 0 [expr {$start + 1}] $height [expr {$stop - 1}] $height $stop 0
    }
    return $points
}

proc level {word bit} {
    return [expr {($word >> $bit) & 1 ? 1.8 : 0}]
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

# Copies of a good file with a value spoilt in its second row and its third
# row cut short
proc spoil {name bench} {
    global here
    set channel [open [file join $here $name] r]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    set garbled [lreplace $lines 2 2 [join [lreplace [lindex $lines 2] 1 1 0.8q]]]
    set short [lreplace $lines 3 3 [join [lrange [lindex $lines 3] 0 end-1]]]
    foreach suffix {garbled short} {
        set channel [open [file join $here ${bench}_$suffix.txt] w]
        puts $channel [join [set $suffix] \n]
        close $channel
    }
}

proc altered {list indices value} {
    lset list {*}$indices $value
    return $list
}

# Isolation: row 5 and column 2 opened at 202 ns, row 10 and column 1 at
# 302 ns, the second address settling only 1 ns into its window. Unselected
# bl5 rises by rise in the first window and bl12 falls by fall in the second,
# and unselected gates xc5_3 and xc10_0 reach gate1 and gate2. Selected lines
# swing far, and decoys move outside the windows.
proc isolation_case {rise fall gate1 gate2 {wle {}} {lift1 0.05} {lift2 0.07}} {
    if {$wle eq ""} {
        set wle [pulses {202 302} {250 350}]
    }
    set vectors [dict create v(clk) [pulses {100 200 300} {150 250 350}]]
    for {set bit 0} {$bit < 4} {incr bit} {
        dict set vectors v(q$bit) [steps 0 [list 210 [level 5 $bit] 310 [level 10 $bit]]]
    }
    for {set c 0} {$c < 16} {incr c} {
        dict set vectors v(xram.xcore.bl$c) {0 0.8}
    }
    dict set vectors v(xram.xcore.bl0) {0 0.8 200 0.8 201 0.95 201.8 0.8}
    dict set vectors v(xram.xcore.bl2) {0 0.8 205 0.8 220 0.3 270 0.8}
    dict set vectors v(xram.xcore.bl3) {0 0.8 262 0.8 270 0.5 280 0.8}
    dict set vectors v(xram.xcore.bl5) [list 0 0.8 210 0.8 215 [expr {0.8 + $rise}] 225 0.8 305 0.8 320 0.2 370 0.8]
    dict set vectors v(xram.xcore.bl12) [list 0 0.8 310 0.8 315 [expr {0.8 - $fall}] 325 0.8]
    foreach r {0 5 10 15} {
        for {set c 0} {$c < 16} {incr c} {
            dict set vectors v(xram.xcore.xarray.xc${r}_${c}_ag) {0 0}
        }
    }
    foreach c {2 6 10 14} {
        dict set vectors v(xram.xcore.xarray.xc5_${c}_ag) [pulses 204 249]
    }
    foreach c {1 5 9 13} {
        dict set vectors v(xram.xcore.xarray.xc10_${c}_ag) [pulses 304 349]
    }
    dict set vectors v(xram.xcore.xarray.xc0_0_ag) {0 0 200 0 201 0.3 201.8 0}
    dict set vectors v(xram.xcore.xarray.xc0_2_ag) [list 0 0 225 0 230 $lift1 235 0]
    dict set vectors v(xram.xcore.xarray.xc15_1_ag) [list 0 0 325 0 330 $lift2 335 0]
    dict set vectors v(xram.xcore.xarray.xc5_3_ag) [list 0 0 225 0 230 $gate1 235 0]
    dict set vectors v(xram.xcore.xarray.xc10_0_ag) [list 0 0 325 0 330 $gate2 335 0]
    dict set vectors v(xram.xcore.xarray.xc15_15_ag) {0 0 265 0 270 0.6 275 0}
    for {set bit 0} {$bit < 4} {incr bit} {
        dict set vectors v(xram.ra$bit) [steps 0 [list 150 [level 5 $bit] 303 [level 10 $bit]]]
    }
    for {set bit 0} {$bit < 2} {incr bit} {
        dict set vectors v(xram.ca$bit) [steps 0 [list 150 [level 2 $bit] 303 [level 1 $bit]]]
    }
    dict set vectors v(xram.wle) $wle
    return $vectors
}

write_wave isolation_first.txt [isolation_case 0.045 0.030 0.120 0.090] 400
write_wave isolation_last.txt [isolation_case 0.030 0.045 0.090 0.120 {} 0.07 0.05] 400
write_wave isolation_lift.txt [isolation_case 0.030 0.045 0.090 0.120 {} 0.2 0.05] 400
write_wave isolation_nofall.txt [isolation_case 0.045 0.030 0.120 0.090 [pulses {202 302} {250 500}]] 400
write_wave isolation_nowle.txt [isolation_case 0.045 0.030 0.120 0.090 {0 0}] 400
write_wave isolation_nobl7.txt [dict remove [isolation_case 0.045 0.030 0.120 0.090] v(xram.xcore.bl7)] 400
spoil isolation_first.txt isolation

# Access: reads of words 58, 5, 58 and 5 (0, 15, 0, 15) at edges of 200 to
# 500 ns, the clock crossing at edge + 1 ns, the outputs starting at word
# initial. Each read is {wle gate sense {q0 q1 q2 q3}} in ns from that
# crossing. A bit with several times crosses at each, ending on the value
# read, and a bit with none never moves.
proc access_case {reads {initial 15}} {
    set edges {200 300 400 500}
    set clocks [lmap edge $edges {expr {$edge + 1}}]
    set vectors [dict create v(clk) [pulses [concat 101 $clocks] {150 250 350 450 550}]]
    foreach name {wle sae gate58 gate5 decoy58 decoy5} {
        set starts($name) {}
        set stops($name) {}
    }
    set changes {{} {} {} {}}
    set previous $initial
    foreach read $reads edge $edges clock $clocks word {0 15 0 15} address {58 5 58 5} {
        lassign $read wle gate sense delays
        lappend starts(wle) [expr {$clock + $wle}]
        lappend stops(wle) [expr {$edge + 51}]
        if {$sense ne ""} {
            lappend starts(sae) [expr {$clock + $sense}]
            lappend stops(sae) [expr {$edge + 52}]
        }
        lappend starts(gate$address) [expr {$clock + $gate}]
        lappend stops(gate$address) [expr {$edge + 51}]
        lappend starts(decoy$address) [expr {$clock + 0.5}]
        lappend stops(decoy$address) [expr {$edge + 51}]
        for {set bit 0} {$bit < 4} {incr bit} {
            set values [list [level $word $bit] [level $previous $bit]]
            set index 0
            foreach delay [lindex $delays $bit] {
                lset changes $bit [concat [lindex $changes $bit] [expr {$clock + $delay}] [lindex $values [expr {$index % 2}]]]
                incr index
            }
        }
        set previous $word
    }
    dict set vectors v(xram.wle) [pulses $starts(wle) $stops(wle)]
    dict set vectors v(xram.xcore.sae) [pulses $starts(sae) $stops(sae)]
    for {set bit 0} {$bit < 4} {incr bit} {
        dict set vectors v(q$bit) [steps [level $initial $bit] [lindex $changes $bit]]
    }
    foreach r {1 14} {
        for {set k 0} {$k < 4} {incr k} {
            dict set vectors v(xram.xcore.xarray.xc${r}_${k}_ag) {0 0}
        }
    }
    # The decoys sit on the gate a swapped column bit would pick
    dict set vectors v(xram.xcore.xarray.xc14_2_ag) [pulses $starts(gate58) $stops(gate58)]
    dict set vectors v(xram.xcore.xarray.xc14_1_ag) [pulses $starts(decoy58) $stops(decoy58)]
    dict set vectors v(xram.xcore.xarray.xc1_1_ag) [pulses $starts(gate5) $stops(gate5)]
    dict set vectors v(xram.xcore.xarray.xc1_2_ag) [pulses $starts(decoy5) $stops(decoy5)]
    return $vectors
}

set reads {
    {2.6 4.0 9.5 {9.0 9.5 10.5 9.2}}
    {2.0 4.2 8.2 {8.0 8.5 9.0 9.8}}
    {2.1 4.1 8.6 {8.1 8.2 8.3 8.4}}
    {2.2 4.0 8.8 {9.1 9.3 9.6 8.9}}
}
write_wave access_first.txt [access_case $reads] 600
write_wave access_last.txt [access_case [lreverse $reads]] 600
write_wave access_glitch.txt [access_case [altered $reads {1 3 3} {8.0 9.5 11.2}]] 600
write_wave access_quiet.txt [access_case [altered $reads {0 3} {{} {} {} {}}] 0] 600
write_wave access_stuck.txt [access_case [altered $reads {2 3 1} {}]] 600
write_wave access_nosae.txt [access_case [altered $reads {2 2} {}]] 600
write_wave access_noag.txt [dict remove [access_case $reads] v(xram.xcore.xarray.xc1_1_ag)] 600
spoil access_first.txt access

# Energy: accesses at 200 and 300 ns, a costly and a cheap one in the given
# order, VDD at 1.75 V and VPC at 0.78 V. A costly access draws 1.8 pC from
# VDD and returns 0.2 pC, and draws 0.4 pC from VPC and returns 0.8 pC. A
# cheap one draws 0.9 pC from VDD and 0.2 pC from VPC. Before the first
# access VDD delivers 9 pC more.
proc energy_case {order {scale 1}} {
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
    set supply [lmap {start stop height} $supply {list $start $stop [expr {$scale * $height}]}]
    set precharge [lmap {start stop height} $precharge {list $start $stop [expr {$scale * $height}]}]
    set vectors [dict create v(clk) [pulses {100 200 300} {150 250 350}] v(vdd) {0 1.75} v(vpc) {0 0.78}]
    dict set vectors i(vdd) [bumps [concat {*}$supply]]
    dict set vectors i(vpc) [bumps [concat {*}$precharge]]
    for {set bit 0} {$bit < 4} {incr bit} {
        dict set vectors v(q$bit) [steps 1.8 {310 0}]
    }
    return $vectors
}

write_wave energy_first.txt [energy_case {costly cheap}] 400
write_wave energy_last.txt [energy_case {cheap costly}] 400
write_wave energy_double.txt [energy_case {costly cheap} 2] 400
write_wave energy_noipc.txt [dict remove [energy_case {costly cheap}] i(vpc)] 400
spoil energy_first.txt energy

# Standby: over the last 500 ns one macro draws 1.0 to 1.4 uA from VDD and
# sinks 0.3 uA into VPC, the other draws 0.8 uA and 0.1 uA. The heavier one
# also takes a 50 uA spike at 500 ns.
proc standby_case {order} {
    set shapes [dict create \
        heavy {{0 -1e-6 500 -1e-6 501 -50e-6 510 -50e-6 511 -1e-6 1000 -1e-6 1500 -1.4e-6} {0 0.3e-6}} \
        light {{0 -0.8e-6} {0 -0.1e-6}}]
    set vectors {}
    foreach kind $order macro {0 1} {
        lassign [dict get $shapes $kind] supply precharge
        dict set vectors i(vdd$macro) $supply
        dict set vectors i(vpc$macro) $precharge
    }
    return $vectors
}

write_wave standby_first.txt [standby_case {heavy light}] 1500
write_wave standby_last.txt [standby_case {light heavy}] 1500
write_wave standby_halfrun.txt [standby_case {heavy light}] 800
write_wave standby_novpc1.txt [dict remove [standby_case {heavy light}] i(vpc1)] 1500
spoil standby_first.txt standby

# Split: reads of 0, 15, 0 and 15 at edges of 100 to 400 ns, halves a, a, b
# and b. Each row of splits gives the four slices' split in mV at 9, 8.5, 9.5
# and 9 ns after the edges, where SAE rises unless sense says otherwise. The
# reference then sits at 0.74 V. Each slice's tail crosses 80 % of the supply
# `tail` ns after SAE rises. The lines hold for 1 ns, in which the tail kick
# scales every split by `kick`, and then keep moving apart until 30 ns after
# the edge.
proc split_case {splits {sense {9 8.5 9.5 9}} {tail 0} {kick 1}} {
    set vectors [dict create]
    set rises {}
    set starts {}
    foreach edge {100 200 300 400} delay $sense nominal {9 8.5 9.5 9} {
        lappend rises [expr {$edge + $delay}]
        lappend starts [expr {$edge + $nominal}]
    }
    dict set vectors v(xcore.sae) [pulses $rises [lmap rise $rises {expr {$rise + 41}}]]
    set tails [lmap rise $rises {expr {$rise + $tail - 0.3}}]
    for {set slice 0} {$slice < 4} {incr slice} {
        dict set vectors v(xcore.xsense$slice.tail) [pulses $tails [lmap rise $tails {expr {$rise + 41}}]]
        set lines {a {0 0.8} b {0 0.8}}
        foreach edge {100 200 300 400} word {0 15 0 15} half {a a b b} other {b b a a} start $starts row $splits {
            set split [expr {[lindex $row $slice] / 1000.0}]
            if {($word >> $slice) & 1} {
                set data [expr {0.74 + $split}]
                set kicked [expr {0.74 + $kick * $split}]
                set late 0.78
            } else {
                set data [expr {0.74 - $split}]
                set kicked [expr {0.74 - $kick * $split}]
                set late 0.1
            }
            dict append lines $half " [expr {$edge + 2}] 0.8 $start $data [expr {$start + 0.2}] $kicked [expr {$start + 1.2}] $kicked [expr {$edge + 30}] $late [expr {$edge + 50}] $late [expr {$edge + 60}] 0.8"
            dict append lines $other " [expr {$edge + 2}] 0.8 $start 0.74 [expr {$start + 1.2}] 0.74 [expr {$edge + 30}] 0.5 [expr {$edge + 50}] 0.5 [expr {$edge + 60}] 0.8"
        }
        dict set vectors v(xcore.dla$slice) [dict get $lines a]
        dict set vectors v(xcore.dlb$slice) [dict get $lines b]
    }
    return $vectors
}

set splits {{70 120 110 130} {95 100 140 125} {90 85 150 115} {105 135 95 145}}
write_wave split_first.txt [split_case $splits] 500
write_wave split_last.txt [split_case [lreverse [lmap row $splits {lreverse $row}]]] 500
write_wave split_negative.txt [split_case [altered $splits {1 2} -20]] 500
write_wave split_late.txt [split_case $splits {9 8.5 55 9}] 500
write_wave split_nodlb3.txt [dict remove [split_case $splits] v(xcore.dlb3)] 500
write_wave split_kick.txt [split_case $splits {9 8.5 9.5 9} 1 0.5] 500
write_wave split_notail.txt [dict remove [split_case $splits] v(xcore.xsense2.tail)] 500
write_wave split_tail_late.txt [split_case $splits {9 8.5 9.5 9} 45] 500
spoil split_first.txt split

# Retention: the checkerboard at 1.1 V held at 0, 5 and 10 us. Cells xc0_0,
# xc7_9 and xc15_15 end flipped, xc3_4 is flipped at 5 us only, and xc10_1, a
# 1, ends at 0.6 V.
proc retention_case {flipped} {
    set vectors [dict create]
    for {set r 0} {$r < 16} {incr r} {
        for {set c 0} {$c < 16} {incr c} {
            set held [expr {($r + $c) % 2 ? 1.1 : 0}]
            set lost [expr {1.1 - $held}]
            set middle $held
            set end $held
            if {$flipped} {
                if {"$r $c" in {{0 0} {7 9} {15 15}}} {
                    set end $lost
                }
                if {"$r $c" eq "3 4"} {
                    set middle $lost
                }
                if {"$r $c" eq "10 1"} {
                    set end 0.6
                }
            }
            dict set vectors v(xarray.xc${r}_${c}_q) [list 0 $held 5000 $middle 10000 $end]
        }
    }
    return $vectors
}

write_wave retention_clean.txt [retention_case 0] 10000
write_wave retention_flips.txt [retention_case 1] 10000
write_wave retention_missing.txt [dict remove [retention_case 0] v(xarray.xc9_12_q)] 10000
spoil retention_flips.txt retention

# Pattern: outputs at word 5 from 210 ns and word 10 from 310 ns. In the
# levels case q0 and q3 sit between the thresholds from 310 to 400 ns, and
# q1 and q2 sit just inside them.
proc pattern_case {levels} {
    set vectors [dict create v(clk) [pulses {100 200 300 400} {150 250 350 450}]]
    for {set bit 0} {$bit < 4} {incr bit} {
        if {$levels} {
            set middle [lindex {0.9 1.3 0.5 1.2} $bit]
            set changes [list 210 [level 5 $bit] 310 $middle 400 [level 10 $bit]]
        } else {
            set changes [list 210 [level 5 $bit] 310 [level 10 $bit]]
        }
        dict set vectors v(q$bit) [steps 0 $changes]
    }
    return $vectors
}

write_wave pattern_good.txt [pattern_case 0] 500
write_wave pattern_levels.txt [pattern_case 1] 500
write_wave pattern_noq3.txt [dict remove [pattern_case 0] v(q3)] 500
spoil pattern_good.txt pattern
