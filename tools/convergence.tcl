#!/usr/bin/env tclsh
# Convergence runs of the macro decks, outside CI
#   tclsh tools/convergence.tcl prepare    decks, configuration and run list in build/convergence
#   tclsh tools/convergence.tcl report     both sets of figures, side by side

set root [file normalize [file join [file dirname [info script]] ..]]
set folder [file join $root build convergence]
set config signoff/gurnard_ram.toml

# Deck, corner and sweep of each run: the corner where the deck's rows hold
# with the least margin in the CI runs
set runs {
    pattern         tt {}
    pattern_inverse tt {}
    isolation       fs {}
    access          ss {--at temp=85}
    energy          tt {}
    standby         ff {}
    split           ss {--at temp=85}
    reset           fs {}
    write           fs {--at temp=-40 --at vpc=0.84}
}

# Benches of the project's configuration: name, deck, post and time-out
proc benches {path} {
    set result [dict create]
    set current {}
    foreach line [split [read_deck $path] \n] {
        set line [string trim $line]
        if {[string match {\[*} $line]} {
            if {[dict exists $current name]} {
                dict set result [dict get $current name] $current
            }
            set current {}
            if {$line eq {[[bench]]}} {
                set current [dict create post "" minutes 30]
            }
        } elseif {$current ne ""} {
            if {[regexp {^(name|deck|post) = "(.*)"$} $line -> key value]} {
                dict set current $key $value
            } elseif {[regexp {^minutes = (\d+)$} $line -> value]} {
                dict set current minutes $value
            }
        }
    }
    if {[dict exists $current name]} {
        dict set result [dict get $current name] $current
    }
    return $result
}

# The same deck with reltol 1e-4 and a tenth of its largest step
proc tighten {source target} {
    set text [read_deck $source]
    set lines [regexp -all -line -inline {^tran\s+\S+\s+\S+\s+\S+\s+\S+.*$} $text]
    if {[llength $lines] != 1} {
        error "convergence: $source has [llength $lines] tran lines with a largest step, not one"
    }
    set old [lindex $lines 0]
    set fields [regexp -all -inline {\S+} $old]
    set new [join [lreplace $fields 4 4 [tenth [lindex $fields 4]]]]
    set text [string map [list $old $new] $text]
    if {[regsub -line {^\.control$} $text ".options reltol=1e-4\n.control" text] != 1} {
        error "convergence: $source has no single .control line"
    }
    set channel [open $target w]
    puts -nonewline $channel "* reltol 1e-4 and a tenth of the largest step, written by tools/convergence.tcl\n$text"
    close $channel
}

proc read_deck {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc tenth {value} {
    if {![regexp {^([0-9.eE+-]+)([a-zA-Z]*)$} $value -> number unit]} {
        error "convergence: largest step '$value' is not a number"
    }
    return "[expr {$number / 10.0}]$unit"
}

proc prepare {} {
    global root folder config runs
    file delete -force $folder
    file mkdir [file join $folder decks]
    set known [benches [file join $root $config]]
    set toml [open [file join $folder convergence.toml] w]
    puts $toml "# Written by tools/convergence.tcl: the project's configuration and the tightened decks"
    puts $toml "include = \"$config\""
    set list [open [file join $folder runs.txt] w]
    foreach {name corner sweep} $runs {
        if {![dict exists $known $name]} {
            error "convergence: no bench $name in $config"
        }
        set bench [dict get $known $name]
        set deck [file join build convergence decks $name.sp]
        tighten [file join $root [dict get $bench deck]] [file join $root $deck]
        puts $toml "\n\[\[bench\]\]\nname = \"${name}_tight\"\ndeck = \"$deck\""
        if {[dict get $bench post] ne ""} {
            puts $toml "post = \"[dict get $bench post]\""
        }
        puts $toml "minutes = [expr {10 * [dict get $bench minutes]}]"
        foreach {label configuration bench_name} [list ci $config $name tight build/convergence/convergence.toml ${name}_tight] {
            set out build/convergence/${name}_$label
            puts $list "signoff sim $configuration $bench_name --corner $corner $sweep --samples 0 -j 1 --out $out > $out.log 2>&1"
        }
    }
    close $toml
    close $list
}

# Figures of one run log: lines 'BENCH WHERE: name=value, ...', where WHERE
# is the corner and any swept setting
proc figures {path bench} {
    if {![file readable $path]} {
        error "convergence: no log $path"
    }
    set result [dict create]
    foreach line [split [read_deck $path] \n] {
        if {![regexp "^[string map {. \\.} $bench] (\[^:\]+): (.*)\$" $line -> where rest]} continue
        set where [string map {" " ,} $where]
        foreach item [split $rest ,] {
            if {[regexp {^\s*(\w+)=(\S+)\s*$} $item -> name value]} {
                dict set result "$where $name" $value
            } else {
                error "convergence: $path holds '$line'"
            }
        }
    }
    if {[dict size $result] == 0} {
        error "convergence: $path holds no figure"
    }
    return $result
}

proc report {} {
    global folder runs
    set out [open [file join $folder table.md] w]
    puts $out "| Deck | Where | Figure | CI step control | reltol 1e-4, tenth of the step | Difference |"
    puts $out "|---|---|---|---|---|---|"
    set failed 0
    foreach {name corner sweep} $runs {
        if {[catch {
            set ci [figures [file join $folder ${name}_ci.log] $name]
            set tight [figures [file join $folder ${name}_tight.log] ${name}_tight]
        } message]} {
            puts stderr $message
            incr failed
            continue
        }
        dict for {key value} $ci {
            lassign $key where figure
            if {![dict exists $tight $key]} {
                puts stderr "convergence: $name prints $figure at $where with the CI settings only"
                incr failed
                continue
            }
            set other [dict get $tight $key]
            set difference ""
            if {[string is double -strict $value] && [string is double -strict $other]} {
                set difference [format %.4g [expr {$other - $value}]]
            }
            puts $out "| $name | $where | $figure | $value | $other | $difference |"
        }
    }
    close $out
    puts [read_deck [file join $folder table.md]]
    if {$failed} {
        puts stderr "convergence: $failed runs or figures missing"
        exit 1
    }
}

switch -- [lindex $argv 0] {
    prepare { prepare }
    report { report }
    default {
        puts stderr "usage: convergence.tcl prepare|report"
        exit 2
    }
}
