#!/usr/bin/env tclsh
# Write, split and access benches at the crossed corners of bench/crossings.toml

set here [file normalize [file join [file dirname [info script]] ..]]
cd $here

set config bench/crossings.toml
set folder build/crossings
set jobs [expr {[llength $argv] ? [lindex $argv 0] : 2}]
set only [lrange $argv 1 end]
set vpcs {0.76 0.84}
set figures {
    write {write1_margin_mv write0_margin_mv hold_margin_mv disturb_mv}
    split {split_mv split_a_mv split_b_mv}
    access {tacc_ns clk_to_wle_ns ag_to_sae_ns}
}

# printed when a bench gives them, never required
set extras {
    write {assist_start_ns select_open_ns assist_end_ns write1_slack_ns write0_slack_ns}
    split {split0_mv split1_mv}
    access {}
}

if {![string is integer -strict $jobs] || $jobs < 1} {
    puts stderr "crossings: cores must be a whole number of at least 1, not '$jobs'"
    exit 1
}
foreach bench $only {
    if {![dict exists $figures $bench]} {
        puts stderr "crossings: no bench '$bench', only [dict keys $figures]"
        exit 1
    }
}

# corners and their temperatures
# Every row of these benches sweeps -40 and 85 C, so each run is pinned to its
# corner's own temperature with --at.
set channel [open $config r]
set corners {}
set name ""
foreach line [split [read $channel] \n] {
    if {[regexp {^\s*name\s*=\s*"([^"]+)"} $line -> name]} continue
    if {[regexp {^\s*temp\s*=\s*(-?[0-9.]+)\s*$} $line -> temp] && $name ne ""} {
        dict set corners $name $temp
        set name ""
    }
}
close $channel
if {[dict size $corners] != 2} {
    puts stderr "crossings: expected two corners in $config, found [dict keys $corners]"
    exit 1
}

foreach path {build/gr_seq_syn.sp build/layout/gr_array.gds} {
    if {![file isfile $path]} {
        puts stderr "crossings: no $path, run make synth array-layout"
        exit 1
    }
}

# What a run is made of: the commit, and the blob of every changed or new source
# file and of the two built netlists, taken as the run starts.
proc identity {} {
    set lines [list "commit [exec git rev-parse HEAD]"]
    set changed [exec git status --porcelain --untracked-files=all -- bench spice meas signoff tools rtl layout]
    foreach line [split $changed \n] {
        set path [string range $line 3 end]
        if {[file isfile $path]} {
            lappend lines "[string trim [string range $line 0 1]] $path [exec git hash-object $path]"
        }
    }
    foreach path {build/gr_seq_syn.sp build/layout/gr_array.gds} {
        lappend lines "built $path [exec git hash-object $path]"
    }
    return [join $lines \n]
}

# runs, at most $jobs at a time
set queue {}
dict for {corner temp} $corners {
    foreach bench [dict keys $figures] {
        if {[llength $only] && $bench ni $only} continue
        foreach vpc $vpcs {
            lappend queue [list $bench $corner $temp $vpc]
        }
    }
}

proc start {run} {
    global config folder running
    lassign $run bench corner temp vpc
    set out $folder/${bench}_${corner}_vpc$vpc
    set command [list /usr/bin/time -f "%U %S" -o $out.time signoff sim $config $bench \
        --corner $corner --samples 0 -j 1 --at temp=$temp --at vpc=$vpc --out $out]
    set record [open $out.identity w]
    puts $record [identity]
    close $record
    set log [open $out.log w]
    puts $log $command
    set channel [open "|$command 2>@1" r]
    fconfigure $channel -blocking 0
    fileevent $channel readable [list collect $channel $log $run]
    incr running
}

proc collect {channel log run} {
    global running done
    puts -nonewline $log [read $channel]
    if {![eof $channel]} return
    fconfigure $channel -blocking 1
    set status [expr {[catch {close $channel} message] ? "exit: $message" : "ok"}]
    close $log
    dict set done $run $status
    incr running -1
}

set runs $queue
set running 0
set done {}
while {[llength $queue] || $running} {
    while {[llength $queue] && $running < $jobs} {
        start [lindex $queue 0]
        set queue [lrange $queue 1 end]
    }
    vwait running
}

# figures and the rows' verdicts from each run's output
set failures 0
foreach run $runs {
    lassign $run bench corner temp vpc
    set out $folder/${bench}_${corner}_vpc$vpc
    set channel [open $out.log r]
    set text [read $channel]
    close $channel
    set problems {}
    if {[dict get $done $run] ne "ok"} {
        lappend problems [dict get $done $run]
    }

    set printed {}
    foreach line [split $text \n] {
        if {[regexp "^$bench $corner temp=\\S+ vpc=\\S+: (.*)\$" $line -> values]} {
            foreach pair [split $values ,] {
                if {[regexp {^\s*(\w+)=(\S+)\s*$} $pair -> key value]} {
                    dict set printed $key $value
                }
            }
        } elseif {[regexp {^row (\S+), (.*)$} $line -> row verdict]} {
            if {![regexp {^met\M} $verdict]} {
                lappend problems "row $row $verdict"
            }
        }
    }
    set cells {}
    foreach figure [dict get $figures $bench] {
        if {![dict exists $printed $figure] || ![string is double -strict [dict get $printed $figure]]} {
            lappend problems "no $figure"
            lappend cells -
        } else {
            lappend cells "$figure [dict get $printed $figure]"
        }
    }
    foreach figure [dict get $extras $bench] {
        if {[dict exists $printed $figure]} {
            lappend cells "$figure [dict get $printed $figure]"
        }
    }

    set cpu -
    if {![catch {open $out.time r} channel]} {
        set times [lindex [split [string trim [read $channel]] \n] end]
        close $channel
        if {[llength $times] == 2 && [string is double -strict [lindex $times 0]]} {
            set cpu [format %.0f [expr {[lindex $times 0] + [lindex $times 1]}]]
        }
    }

    puts [format "%-6s %-15s %4s C  VPC %s  CPU %4s s  %s" $bench $corner $temp $vpc $cpu [join $cells ", "]]
    foreach problem $problems {
        puts "    FAILED: $problem (see $out.log)"
        incr failures
    }
}

set trees [lsort -unique [lmap run $runs {
    lassign $run bench corner temp vpc
    set channel [open $folder/${bench}_${corner}_vpc$vpc.identity r]
    set text [read $channel]
    close $channel
    set text
}]]
puts "runs in $folder, the working tree of each in its .identity file"
if {[llength $trees] > 1} {
    puts "note: the working tree changed between these runs"
}
exit [expr {$failures > 0}]
