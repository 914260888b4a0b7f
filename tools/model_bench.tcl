#!/usr/bin/env tclsh
# Model bench: block benches for the model's parameters, the model in Icarus
# on the energy deck's sequence, and the transistor energy deck, at one corner

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tools stimulus.tcl]
source [file join $root meas model.tcl]

set period 100e-9
set edge 100e-12

proc need {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "model_bench: $name is not set"
    }
    return $::env($name)
}

set header [need SIGNOFF_HEADER]
set netlist [need SIGNOFF_NETLIST]
set folder [need SIGNOFF_DIR]
set vdd [need SIGNOFF_VDD]
set vpc [need SIGNOFF_VPC]
foreach path [list $header $netlist [file join $root build gr_run_cells.sp]] {
    if {![file readable $path]} {
        error "model_bench: no file $path"
    }
}

proc deck_start {name title} {
    global folder header netlist root
    set deck [open [file join $folder $name.sp] w]
    puts $deck "* $title"
    puts $deck ".include $header"
    puts $deck ".include $netlist"
    puts $deck ".include [file join $root build gr_run_cells.sp]"
    puts $deck ".include [file join $root bench pins.inc]"
    return $deck
}

proc deck_end {deck stop saves wavefile} {
    control $deck $stop $saves $wavefile
    close $deck
}

# ngspice in the run folder; any error or missing output voids the run
proc simulate {name wavefile} {
    global folder
    set log [file join $folder $name.log]
    set status [catch {exec sh -c "cd '$folder' && ngspice -b $name.sp > $name.log 2>&1"} message]
    set text [read_file $log]
    if {$status || [regexp -line {^(Error|.*[Ee]rror:|.*Timestep too small|.*singular matrix)} $text]} {
        error "model_bench: ngspice failed on $name.sp (see $log)"
    }
    if {![file readable [file join $folder $wavefile]]} {
        error "model_bench: $name.sp wrote no $wavefile"
    }
    return [wave::read [file join $folder $wavefile]]
}

proc read_file {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

set lines {0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15}
set wl [join [lmap i $lines {string cat wl $i}]]
set bl [join [lmap i $lines {string cat bl $i}]]

# Sequencer: kit cells on their own supply, its outputs loaded by the gate
# inputs of the core's blocks, whose own outputs are left open
set deck [deck_start sequencer "gr_seq supply charge per cycle and clock to select enable"]
puts $deck "vdd vdd_src 0 {vdd}"
puts $deck "rvdd vdd_src vdd 10"
puts $deck "vseq vdd vdd_seq 0"
puts $deck "vload vload 0 {vdd}"
puts $deck "vpc vpc 0 {vpc}"
set cycles [list {reset 1 1 0 0} {read 0 1 63 0} {write 0 0 42 15} {idle 1 1 0 0} {read 0 1 21 0}]
pin_sources $deck $cycles
puts $deck "xseq clk rstn cen wen a0 a1 a2 a3 a4 a5 d0 d1 d2 d3 ra0 ra1 ra2 ra3 ca0 ca1 wle cse rden we"
puts $deck "+ dw0 dw1 dw2 dw3 dlpre vdd_seq 0 gr_seq"
puts $deck "* receivers"
puts $deck "xrowdec ra0 ra1 ra2 ra3 wle $wl vload 0 gr_rowdec"
puts $deck "xcoldec ca0 ca1 cse rden we csb0 csb1 csb2 csb3 cs0 cs1 cs2 cs3 ws0 ws1 ws2 ws3 refa refb refab refbb vload 0 gr_coldec"
puts $deck "xassist ws0 ws1 ws2 ws3 ra3 we vcsl0 vcsl1 vcsl2 vcsl3 vcsu0 vcsu1 vcsu2 vcsu3 vload vpc 0 gr_wassist"
puts $deck "xtimer csb0 csb1 csb2 csb3 rden sae vload 0 gr_timer"
for {set s 0} {$s < 4} {incr s} {
    puts $deck "xsense$s dla$s dlb$s dlpre sae ca1 q$s vload vpc 0 gr_sense"
    puts $deck "xwdrv$s dla$s dlb$s we ca1 dw$s vload 0 gr_wdrv"
}
deck_end $deck [expr {6 * $period}] {v(clk) v(cse) i(vseq)} sequencer.txt
set sequencer_data [simulate sequencer sequencer.txt]

# Core: the blocks of gr_core, each on its own supply sources, through the
# energy deck's reads and write on the control bus
set deck [deck_start core "gr_core supply charge by block, reads and a write"]
puts $deck ".include [file join $root spice gr_wires.sp]"
puts $deck "vdd vdd_src 0 {vdd}"
puts $deck "rvdd vdd_src vdd 10"
puts $deck "vpc vpc_src 0 {vpc}"
puts $deck "rvpc vpc_src vpc 10"
puts $deck "xdecvpc vpc 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30"
puts $deck "xdecvdd vdd 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30"
set blocks {array rowdec coldec assist timer sense0 sense1 sense2 sense3 wdrv0 wdrv1 wdrv2 wdrv3}
foreach block $blocks {
    puts $deck "v$block vdd vdd_$block 0"
}
foreach block {array assist sense0 sense1 sense2 sense3} {
    puts $deck "v${block}_pc vpc vpc_$block 0"
}
set accesses {{read 63 0} {read 21 0} {write 42 15} {read 0 0}}
core_controls $deck $accesses
puts $deck "xarray $wl $bl dba0 dba1 dba2 dba3 dbb0 dbb1 dbb2 dbb3 csb0 csb1 csb2 csb3 cs0 cs1 cs2 cs3"
puts $deck "+ vcsl0 vcsl1 vcsl2 vcsl3 vcsu0 vcsu1 vcsu2 vcsu3 refa refb refab refbb dla0 dla1 dla2 dla3 dlb0 dlb1 dlb2 dlb3 vdd_array vpc_array 0 gr_array"
puts $deck "xrowdec ra0 ra1 ra2 ra3 wle $wl vdd_rowdec 0 gr_rowdec"
puts $deck "xcoldec ca0 ca1 cse rden we csb0 csb1 csb2 csb3 cs0 cs1 cs2 cs3 ws0 ws1 ws2 ws3 refa refb refab refbb vdd_coldec 0 gr_coldec"
puts $deck "xassist ws0 ws1 ws2 ws3 ra3 we vcsl0 vcsl1 vcsl2 vcsl3 vcsu0 vcsu1 vcsu2 vcsu3 vdd_assist vpc_assist 0 gr_wassist"
puts $deck "xtimer csb0 csb1 csb2 csb3 rden sae vdd_timer 0 gr_timer"
for {set s 0} {$s < 4} {incr s} {
    puts $deck "xsense$s dla$s dlb$s dlpre sae ca1 q$s vdd_sense$s vpc_sense$s 0 gr_sense"
    puts $deck "xwdrv$s dla$s dlb$s we ca1 dw$s vdd_wdrv$s 0 gr_wdrv"
}
puts $deck "xwires dla0 dla1 dla2 dla3 dlb0 dlb1 dlb2 dlb3 sae vcsu0 vcsu1 vcsu2 vcsu3 0 gr_wires"
for {set s 0} {$s < 4} {incr s} {
    puts $deck "xload$s q$s vpin 0 gr_qload"
}
set words [dict create 63 15 21 0 42 0 0 15]
set cells {}
for {set r 0} {$r < 16} {incr r} {
    for {set c 0} {$c < 16} {incr c} {
        set address [expr {4 * $r + ($c % 4)}]
        set value [expr {[dict exists $words $address] ? [dict get $words $address] : 0}]
        lappend cells xarray.xc${r}_${c}_q [expr {($value >> ($c / 4)) & 1}]
    }
}
start_values $deck $cells
set saves {v(cse)}
foreach block $blocks { lappend saves i(v$block) }
foreach block {array assist sense0 sense1 sense2 sense3} { lappend saves i(v${block}_pc) }
for {set s 0} {$s < 4} {incr s} { lappend saves v(q$s) v(dla$s) v(dlb$s) }
deck_end $deck [expr {6 * $period}] $saves core.txt
set core_data [simulate core core.txt]

# Parameters
set core_windows [list [list [expr {2 * $period}] read0_after1] [list [expr {3 * $period}] write1_over0] \
    [list [expr {4 * $period}] read1_after0]]
set sources {}
foreach block $blocks { lappend sources i(v$block) }
set core [model::charges $core_data $sources $core_windows]
set sequencer [model::charges $sequencer_data {i(vseq)} [list [list [expr {2 * $period}] read] \
    [list [expr {3 * $period}] write] [list [expr {4 * $period}] idle] [list [expr {5 * $period}] read_again]]]

set lines [model::lines $core_data $vpc [list [list [expr {2 * $period}] read0] [list [expr {4 * $period}] read1]]]
set p [model::parameters $core $sequencer $vdd $vpc $lines]

# Leakage over the last 40 ns of the core bench, every block from both supplies
set leak 0.0
foreach source [concat $sources [lmap block {array assist sense0 sense1 sense2 sense3} {string cat i(v ${block}_pc)}]] {
    set leak [expr {$leak + [wave::integrate $core_data $source [expr {5.6 * $period}] [expr {6 * $period}]] / (0.4 * $period)}]
}
dict set p i_leak [expr {max(0.0, $leak)}]

# Access: clock to select enable in the sequencer bench, select enable to Q in
# the core bench, for the slower of the two labelled reads
set t_sequencer [model::delay $sequencer_data v(clk) v(cse) [expr {$vdd / 2}] [expr {2 * $period}] [expr {2.5 * $period}]]
set t_core 0.0
foreach window {2 4} {
    set start [expr {$window * $period}]
    set slowest 0.0
    for {set s 0} {$s < 4} {incr s} {
        set slowest [expr {max($slowest, [model::delay $core_data v(cse) v(q$s) [expr {$vdd / 2}] $start [expr {$start + $period / 2}]])}]
    }
    set t_core [expr {max($t_core, $slowest)}]
}
set access_ns [expr {1e9 * ($t_sequencer + $t_core)}]

# The model on the energy deck's sequence
set plusargs [list +access_ns=$access_ns]
dict for {name value} $p {
    lappend plusargs +$name=$value
}
set vvp [file join $folder model.vvp]
exec iverilog -g2012 -Wall -s gr_model_energy_tb -o $vvp \
    [file join $root rtl gr_clkgate.sv] [file join $root rtl gr_seq.sv] \
    [file join $root model gr_energy.sv] [file join $root model gurnard_ram_model.sv] \
    [file join $root tb gr_model_energy_tb.sv] 2>@1
set model_text [exec vvp -n $vvp {*}$plusargs]
set model [model::figures $model_text]
foreach name {e_read0_after1_pj e_write1_over0_pj e_write0_over1_pj e_read1_after0_pj e_max_pj access_ns standby_ua} {
    if {![dict exists $model $name]} {
        error "model_bench: the model printed no $name"
    }
}

# The transistor energy deck at this corner
set deck [open [file join $folder energy.sp] w]
set source [read_file [file join $root bench energy.sp]]
set first 1
foreach line [split [string trimright $source \n] \n] {
    if {$first} {
        puts $deck $line
        puts $deck ".include $header"
        puts $deck ".include $netlist"
        puts $deck ".include [file join $root build gr_run_cells.sp]"
        set first 0
    } elseif {[regexp {^\.include (\S+)$} $line -> path]} {
        puts $deck ".include [file join $root $path]"
    } else {
        puts $deck $line
    }
}
close $deck
simulate energy energy.txt
set spice_text [exec env SIGNOFF_DIR=$folder SIGNOFF_VDD=$vdd tclsh [file join $root meas energy.tcl] \
    [file join $folder energy.txt] [file join $root bench energy.cycles] [file join $root bench energy.expect]]
set spice [model::figures $spice_text]
if {![dict exists $spice e_max_pj] || ![dict exists $spice errors]} {
    error "model_bench: the energy deck's measurement printed no e_max_pj or errors"
}
if {[dict get $spice errors] != 0} {
    error "model_bench: the transistor energy deck read [dict get $spice errors] bits wrong"
}

# Figures
dict for {name value} $p {
    if {[string match c_* $name]} {
        puts "${name}_ff = [format %.4g [expr {1e15 * $value}]]"
    }
}
foreach name {dip_read0 rise_read0 dip_read1 rise_read1} {
    puts "${name}_mv = [format %.4g [expr {1e3 * [dict get $p $name]}]]"
}
foreach label {read0_after1 write1_over0 write0_over1 read1_after0} {
    puts "model_${label}_pj = [format %.4g [dict get $model e_${label}_pj]]"
    puts "spice_${label}_pj = [format %.4g [dict get $spice e_${label}_pj]]"
}
puts "model_e_max_pj = [format %.4g [dict get $model e_max_pj]]"
puts "spice_e_max_pj = [format %.4g [dict get $spice e_max_pj]]"
puts "access_ns = [format %.4g [dict get $model access_ns]]"
puts "standby_ua = [format %.4g [dict get $model standby_ua]]"
puts "energy_error_pct = [format %.4g [model::error_pct [dict get $model e_max_pj] [dict get $spice e_max_pj]]]"
