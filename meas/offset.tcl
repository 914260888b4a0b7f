#!/usr/bin/env tclsh
# Sense latch input offset from the waveforms of bench/offset.sp

source [file join [file dirname [info script]] wave.tcl]

namespace eval offset {}

# One decision a sense cycle: the input difference once the tail is on, and Q
# as SAE falls, by which time the output latch has long settled. The tail
# kicks both inputs as it turns on, so the difference that the latch acts on
# is taken once the tail is above 80 % of the supply.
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
        set difference [expr {[wave::at $data v(dla) $on] - [wave::at $data v(dlb) $on]}]
        set q [wave::at $data v(q) $fall]

        # A Q near mid-rail means the latch had not resolved, which no
        # ramp step of a millivolt can explain
        if {abs($q - $level) < 0.3 * $swing} {
            error "Q is [format %.3g $q] V at [format %.4g $fall] s, not a logic level"
        }
        lappend samples [list $difference [expr {$q > $level}]]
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
proc offset::flip {samples} {
    set sorted [lsort -real -index 0 $samples]
    if {[lindex $sorted 0 1] != 0 || [lindex $sorted end 1] != 1} {
        error "no flip from 0 to 1 within the ramp\
            ([format %.4g [lindex $sorted 0 0]] V decides [lindex $sorted 0 1],\
            [format %.4g [lindex $sorted end 0]] V decides [lindex $sorted end 1])"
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
    set offset [flip [decisions $data]]
    wave::report offset_mv [expr {1000.0 * $offset}] %.2f
}

if {[catch {offset::main $argv} message]} {
    puts stderr "offset: $message"
    exit 1
}
