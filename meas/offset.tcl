#!/usr/bin/env tclsh
# Sense latch input offset from the waveforms of bench/offset.sp

source [file join [file dirname [info script]] wave.tcl]

namespace eval offset {}

# One decision a sense cycle: the input difference once the tail is on, and Q
# 4 ns after SAE falls. The tail kicks both inputs as it turns on, so the
# difference that the latch acts on is taken once the tail is above 80 % of
# the supply. At ss, -40 C an input within a few mV of the flip leaves the
# latch unresolved until SAE falls, and Q then changes after the fall.
proc offset::decisions {data} {
    set high [wave::maximum $data v(sae) -Inf Inf]
    set low [wave::minimum $data v(sae) -Inf Inf]
    set swing [expr {$high - $low}]
    if {$swing < 0.5} {
        error "SAE swings only [format %.3g $swing] V"
    }
    set level [expr {($high + $low) / 2.0}]

    set falls [wave::crossings $data v(sae) $level fall]
    set samples {}
    foreach rise [wave::crossings $data v(sae) $level rise] {
        set fall {}
        foreach candidate $falls {
            if {$candidate > $rise} {
                set fall $candidate
                break
            }
        }
        if {$fall eq ""} {
            continue
        }
        set on [wave::reached $data v(xsense.tail) [expr {$low + 0.8 * $swing}] $rise $fall]
        if {$on eq ""} {
            error "the tail does not turn on between [format %.4g $rise] s and [format %.4g $fall] s"
        }
        set a [wave::at $data v(dla) $on]
        set b [wave::at $data v(dlb) $on]
        set q [wave::at $data v(q) [expr {$fall + 4e-9}]]

        # A Q near mid-rail long after the sense means the latch never resolved
        if {abs($q - $level) < 0.3 * $swing} {
            error "Q is [format %.3g $q] V 4 ns after the SAE fall at [format %.4g $fall] s, not a logic level"
        }
        lappend samples [list [expr {$a - $b}] [expr {$q > $level}] [expr {($a + $b) / 2.0}]]
    }
    if {[llength $samples] < 4} {
        error "only [llength $samples] complete sense cycles"
    }
    return $samples
}

# The flip point splits the decisions, taken in input order, into as many
# zeros below as there are zeros in all. With a clean flip that is the
# midpoint between the last 0 and the first 1, and a few chattering
# decisions near the flip move it by no more than they should.
# The two lowest inputs must decide 0 and the two highest 1. A flip outside
# them may lie anywhere beyond the range, so it fails.
proc offset::flip {samples} {
    set sorted [lsort -real -index 0 $samples]
    if {[lindex $sorted 0 1] != 0 || [lindex $sorted 1 1] != 0
            || [lindex $sorted end-1 1] != 1 || [lindex $sorted end 1] != 1} {
        error "no flip from 0 to 1 within the range\
            ([format %.4g [lindex $sorted 0 0]] V and [format %.4g [lindex $sorted 1 0]] V\
            decide [lindex $sorted 0 1] [lindex $sorted 1 1],\
            [format %.4g [lindex $sorted end-1 0]] V and [format %.4g [lindex $sorted end 0]] V\
            decide [lindex $sorted end-1 1] [lindex $sorted end 1])"
    }
    set zeros 0
    foreach sample $sorted {
        if {[lindex $sample 1] == 0} {
            incr zeros
        }
    }
    set below [lindex $sorted [expr {$zeros - 1}] 0]
    set above [lindex $sorted $zeros 0]
    return [expr {($below + $above) / 2.0}]
}

proc offset::main {arguments} {
    if {[llength $arguments] > 1} {
        error "usage: offset.tcl ?waveform file?"
    }
    if {[llength $arguments] == 1} {
        set path [lindex $arguments 0]
    } elseif {[info exists ::env(SIGNOFF_DIR)]} {
        set path [file join $::env(SIGNOFF_DIR) offset.txt]
    } else {
        error "SIGNOFF_DIR is not set and no waveform file was given"
    }
    set data [wave::read $path]
    set samples [decisions $data]
    set offset [flip $samples]
    wave::report offset_mv [expr {1000.0 * $offset}] %.2f

    # data-line level at tail-on, to compare with the split bench
    set sum 0.0
    foreach sample $samples {
        set sum [expr {$sum + [lindex $sample 2]}]
    }
    wave::report level_mv [expr {1000.0 * $sum / [llength $samples]}] %.1f
}

if {[catch {offset::main $argv} message]} {
    puts stderr "offset: $message"
    exit 1
}
