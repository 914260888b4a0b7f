# Read access time, clock to WLE and access gate to SAE from bench/access.sp

source [file join [file dirname [info script]] wave.tcl]
source [file join [file dirname [info script]] pattern.tcl]

namespace eval access {
    variable period 100e-9
    variable sample_delay 12e-9
}

proc access::supply {name} {
    set variable SIGNOFF_$name
    if {![info exists ::env($variable)] || ![string is double -strict $::env($variable)] || $::env($variable) <= 0} {
        error "access: $variable is not set to a positive number"
    }
    return $::env($variable)
}

# Latest crossing of an output bit toward the value read, or nothing when the
# bit already held that value at the clock. The first read after power-up can
# find the output latch there already.
proc access::settle {data bit want label clock stop level} {
    set name v(q$bit)
    if {([wave::at $data $name $stop] > $level) != $want} {
        error "access: q$bit of $label is not $want by [format %.4g $stop] s"
    }
    if {([wave::at $data $name $clock] > $level) == $want} {
        return {}
    }
    set crossings [wave::crossings $data $name $level [expr {$want ? "rise" : "fall"}] $clock $stop]
    if {[llength $crossings] == 0} {
        error "access: q$bit of $label never crosses $level V toward $want"
    }
    return [lindex $crossings end]
}

# Access time, clock to WLE and access gate to SAE of every read, in seconds
proc access::measure {data schedule vdd} {
    variable period
    variable sample_delay
    set level [expr {$vdd / 2.0}]
    set end [lindex [wave::column $data time] end]
    set results {}

    foreach read $schedule {
        lassign $read sample expected label
        if {![regexp {^read_([0-9]+)$} $label -> address] || $address > 63} {
            error "access: label '$label' carries no word address"
        }
        set edge [expr {$sample - $sample_delay}]
        set clock [wave::cross $data v(clk) $level rise [expr {$edge - $period / 2}] [expr {$edge + $period / 2}]]
        set stop [expr {min($edge + $period, $end)}]

        set changes {}
        for {set bit 0} {$bit < 4} {incr bit} {
            lappend changes {*}[settle $data $bit [expr {($expected >> $bit) & 1}] $label $clock $stop $level]
        }
        set access {}
        if {[llength $changes] > 0} {
            set access [expr {[tcl::mathfunc::max {*}$changes] - $clock}]
        }

        set wle [wave::cross $data v(xram.wle) $level rise $clock $stop]
        set gate v(xram.xcore.xarray.xc[expr {$address >> 2}]_[expr {$address & 3}]_ag)
        set opened [wave::cross $data $gate $level rise $clock $stop]
        set sense [wave::cross $data v(xram.xcore.sae) $level rise $clock $stop]
        lappend results [list $access [expr {$wle - $clock}] [expr {$sense - $opened}]]
    }
    return $results
}

proc access::main {arguments} {
    if {[llength $arguments] > 2} {
        error "usage: access.tcl ?WAVEFILE? ?SCHEDULE?"
    }
    lassign $arguments wavefile schedule
    if {$wavefile eq ""} {
        if {![info exists ::env(SIGNOFF_DIR)]} {
            error "access: SIGNOFF_DIR is not set and no waveform file was given"
        }
        set wavefile [file join $::env(SIGNOFF_DIR) access.txt]
    }
    if {$schedule eq ""} {
        set schedule [file join bench access.expect]
    }
    set vdd [supply VDD]
    set data [wave::read $wavefile]
    set results [measure $data [read_schedule $schedule] $vdd]

    set access {}
    foreach result $results {
        lappend access {*}[lindex $result 0]
    }
    if {[llength $access] == 0} {
        error "access: no read changes an output bit"
    }
    wave::report tacc_ns [expr {1e9 * [tcl::mathfunc::max {*}$access]}]
    wave::report clk_to_wle_ns [expr {1e9 * [tcl::mathfunc::max {*}[lmap result $results {lindex $result 1}]]}]
    wave::report ag_to_sae_ns [expr {1e9 * [tcl::mathfunc::max {*}[lmap result $results {lindex $result 2}]]}]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {access::main $argv} message]} {
        puts stderr $message
        exit 1
    }
}
