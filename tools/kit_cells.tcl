#!/usr/bin/env tclsh
# Copies the kit cells that a netlist instantiates out of the kit's library
#   tclsh tools/kit_cells.tcl KIT_SPICE NETLIST OUT ?LEAVE_OUT ...?
# A cell named in LEAVE_OUT is not copied, because each signoff run brings
# its own copy of the cells its deck names, and a second one is a redefinition.

lassign $argv kit netlist out
set leave_out [lrange $argv 3 end]
if {[llength $argv] < 3} {
    puts stderr "usage: kit_cells.tcl KIT_SPICE NETLIST OUT ?LEAVE_OUT ...?"
    exit 2
}

proc slurp {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Cells of the netlist, in order of first use
set wanted {}
foreach name [regexp -all -inline {sky130_fd_sc_hd__\w+} [slurp $netlist]] {
    if {$name ni $wanted && $name ni $leave_out} {
        lappend wanted $name
    }
}

# Their definitions, from .subckt to .ends
set found [dict create]
set current ""
foreach line [split [slurp $kit] \n] {
    if {[regexp -nocase {^\.subckt\s+(\S+)} $line -> name]} {
        set current [expr {$name in $wanted ? $name : ""}]
    }
    if {$current ne ""} {
        dict append found $current "$line\n"
        if {[regexp -nocase {^\.ends} $line]} {
            set current ""
        }
    }
}

set missing [lmap name $wanted {expr {[dict exists $found $name] ? [continue] : $name}}]
if {[llength $missing]} {
    puts stderr "kit_cells: no definition in $kit of [join $missing {, }]"
    exit 1
}
set channel [open $out w]
puts $channel "* kit cells copied from [file tail $kit] by tools/kit_cells.tcl"
foreach name $wanted {
    puts -nonewline $channel [dict get $found $name]
}
close $channel
