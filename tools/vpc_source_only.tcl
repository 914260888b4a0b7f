#!/usr/bin/env tclsh
# The pattern deck at tt with a VPC regulator that sources only
#   tclsh tools/vpc_source_only.tcl         writes build/vpc_source_only/pattern.sp
#   tclsh tools/vpc_source_only.tcl peak    prints the peak VPC of its run

set here [file normalize [file join [file dirname [info script]] ..]]
set folder [file join $here build vpc_source_only]

if {$argv eq "peak"} {
    source [file join $here meas wave.tcl]
    set data [wave::read [file join $folder pattern.txt]]
    set peak [wave::maximum $data v(vpc) -Inf Inf]
    set times [wave::column $data time]
    set values [wave::column $data v(vpc)]
    set index [lsearch -exact -real $values $peak]
    puts [format "peak VPC %.4f V at %.3f us, VPC %.4f V at the end (%.3f us)" $peak \
        [expr {[lindex $times $index] * 1e6}] [lindex $values end] [expr {[lindex $times end] * 1e6}]]
    exit 0
}
set kit [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : "/opt/pdk"}]/sky130A

set channel [open [file join $here bench pattern.sp] r]
set lines [split [read $channel] \n]
close $channel

file mkdir $folder
set init [open [file join $folder .spiceinit] w]
puts $init "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset ngbehavior=hsa"
close $init
set deck [open [file join $folder pattern.sp] w]
puts $deck "* gurnard_ram checkerboard at tt with a VPC regulator that sources only"
puts $deck "* Written by tools/vpc_source_only.tcl from bench/pattern.sp; not a sign-off deck."
puts $deck ".lib $kit/libs.tech/combined/sky130.lib.spice tt"
puts $deck ".temp 25"
puts $deck ".param vdd=1.8"
puts $deck ".param vpc=0.8"
foreach cell {gr_cell gr_ref gr_array gr_rowdec gr_coldec gr_timer gr_sense gr_wdrv gr_wassist} {
    puts $deck ".include $here/spice/$cell.sp"
}

# The sequencer netlist and the pin cells that a signoff run would bring
foreach file {gr_seq_syn.sp gr_run_cells.sp} {
    if {![file exists [file join $here build $file]]} {
        puts stderr "vpc_source_only: no build/$file, run make synth"
        exit 1
    }
    puts $deck ".include $here/build/$file"
}

# The regulator sources up to its 10 ohm output and sinks nothing, with
# 100 pF of board capacitance on the pin.
set regulator {
* VPC from a regulator that sources only, with 100 pF on the pin
vpcset vpc_set 0 {vpc}
bvpc 0 vpc I = max(0, (v(vpc_set) - v(vpc)) / 10)
cvpcpin vpc 0 100p}

set replaced 0
set skip 0
foreach line $lines {
    if {[string match "vpc vpc_src 0 *" $line]} {
        puts $deck [string trim $regulator]
        incr replaced
        continue
    }
    if {[string match "rvpc vpc_src vpc *" $line] || [string match "vpc vpc 0 *" $line]} {
        continue
    }
    if {[regexp {^\.include (\S+)$} $line -> path] && [file pathtype $path] eq "relative"} {
        set line ".include $here/$path"
    }
    if {[regexp {^(save|wrdata \S+) (.*)$} $line -> command vectors]} {
        set line "$command $vectors v(vpc)"
    }
    puts $deck $line
}
close $deck
if {$replaced != 1} {
    puts stderr "vpc_source_only: bench/pattern.sp has [expr {$replaced ? "more than one" : "no"}] 'vpc vpc_src 0' source"
    exit 1
}
