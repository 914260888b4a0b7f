# Tests of meas/offset.tcl on the synthetic staircases of tests/cases
package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
set script [file join $root meas offset.tcl]
set cases [file join $root tests cases]

proc offset_of {name} {
    global script cases
    set text [exec tclsh $script [file join $cases $name]]
    if {![regexp {offset_mv = (\S+)} $text -> value]} {
        error "no figure in '$text'"
    }
    return $value
}

proc fails {name} {
    global script cases
    return [catch {exec tclsh $script [file join $cases $name]}]
}

test offset-1.1 {flip between 5 and 6 mV reads 5.5 mV} {
    offset_of offset_plus5.txt
} 5.50

test offset-1.2 {a negative flip keeps its sign} {
    offset_of offset_minus5.txt
} -4.50

test offset-1.3 {a falling staircase gives the same flip} {
    offset_of offset_down.txt
} 5.50

test offset-1.4 {a chattering flip is placed by the count of zeros} {
    offset_of offset_chatter_up.txt
} -0.50

test offset-1.5 {the same chattering flip on a falling staircase} {
    offset_of offset_chatter_down.txt
} -0.50

test offset-1.6 {the difference is read after the tail kick, not at the SAE edge} {
    offset_of offset_kick.txt
} 5.50

test offset-1.7 {a flip at the second step still reads} {
    offset_of offset_second.txt
} -8.50

test offset-1.8 {the level at tail-on is the mean of both lines} {
    global script cases
    set text [exec tclsh $script [file join $cases offset_plus5.txt]]
    regexp {level_mv = (\S+)} $text -> value
    set value
} 800.0

test offset-1.9 {inputs taken out of order by a search give the flip between the nearest two} {
    offset_of offset_search.txt
} 13.13

test offset-1.10 {Q is read after a decision that settles past the SAE fall} {
    offset_of offset_late.txt
} 13.13

test offset-2.1 {no flip within the staircase fails} {
    fails offset_noflip.txt
} 1

test offset-2.7 {a flip at the first step counts as outside the ramp} {
    fails offset_first.txt
} 1

test offset-2.8 {a flip at the last step counts as outside the ramp} {
    fails offset_last.txt
} 1

test offset-2.9 {a flip at the last step of a falling staircase counts as outside} {
    fails offset_last_down.txt
} 1

test offset-2.2 {a garbled file fails} {
    fails offset_garbled.txt
} 1

test offset-2.3 {a missing file fails} {
    fails offset_missing.txt
} 1

test offset-2.4 {a missing Q vector fails} {
    fails offset_noq.txt
} 1

test offset-2.5 {a Q that never reaches a logic level fails} {
    fails offset_midq.txt
} 1

test offset-2.6 {a missing tail vector fails} {
    fails offset_notail.txt
} 1

cleanupTests
