#!/usr/bin/env tclsh
# Figures of one bench from the run folders of a signoff sim, a line a run
#   tclsh tools/datasheet_table.tcl OUT BENCH FIGURE ?FIGURE ...?

proc figures_of {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set result {}
    foreach line [split $text \n] {
        if {[regexp {^(\w+) = (\S+)$} [string trim $line] -> name value]} {
            dict set result $name $value
        }
    }
    return $result
}

# Corner, temperature and sample from a folder name such as ss_temp_-40.0
proc place_of {folder} {
    set corner [lindex [split $folder _] 0]
    set temp -
    set sample -
    regexp {temp_(-?[0-9.]+)} $folder -> temp
    regexp {(?:sample|mc|seed)_?([0-9]+)} $folder -> sample
    return [list $corner $temp $sample]
}

proc main {arguments} {
    if {[llength $arguments] < 3} {
        error "usage: datasheet_table.tcl OUT BENCH FIGURE ?FIGURE ...?"
    }
    set names [lassign $arguments out bench]
    set top [file join $out spec $bench]
    if {![file isdirectory $top]} {
        error "datasheet_table: no run folder $top"
    }

    # Every run folder under the bench, however deep. A run whose deck failed
    # can leave no post.log, and that fails the table.
    set folders {}
    set pending [list $top]
    while {[llength $pending] > 0} {
        set pending [lassign $pending folder]
        if {[file exists [file join $folder run.sp]]} {
            if {![file exists [file join $folder post.log]]} {
                error "datasheet_table: $folder holds a run with no post.log"
            }
            lappend folders $folder
        }
        lappend pending {*}[glob -nocomplain -type d -directory $folder *]
    }
    if {[llength $folders] == 0} {
        error "datasheet_table: no run under $top"
    }

    set rows {}
    foreach folder [lsort -dictionary $folders] {
        set relative [string range $folder [string length $top]+1 end]
        set values [figures_of [file join $folder post.log]]
        set row [list [string map {/ _} $relative] {*}[place_of $relative]]
        foreach name $names {
            if {![dict exists $values $name] || ![string is double -strict [dict get $values $name]]} {
                error "datasheet_table: $folder/post.log gives no number for $name"
            }
            lappend row [dict get $values $name]
        }
        lappend rows $row
    }

    puts "# $bench figures from $out, by tools/datasheet_table.tcl"
    puts [join [list run corner temp sample {*}$names] \t]
    foreach row $rows {
        puts [join $row \t]
    }
}

if {[catch {main $argv} message]} {
    puts stderr $message
    exit 1
}
