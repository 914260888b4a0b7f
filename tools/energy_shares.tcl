#!/usr/bin/env tclsh
# Each block's share of the access energy of the macro at tt, from VDD and from VPC
#   tclsh tools/energy_shares.tcl ?FOLDER?

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root meas energy.tcl]
source [file join $root tools stimulus.tcl]

namespace eval shares {
    variable sequencer seq
    variable blocks {array rowdec coldec assist timer sense0 sense1 sense2 sense3 wdrv0 wdrv1 wdrv2 wdrv3}
    variable limit_pj 0.03

    # The copy with both supplies split stopped 1.29 ns into the run with a
    # timestep too small at the deck's own tolerances, while a copy with either
    # supply split alone runs through, so each supply has a copy of its own
    variable copies {vdd vpc}
}

proc shares::read_text {path} {
    if {![file readable $path]} {
        error "energy_shares: no readable file $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc shares::write_text {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# Deck lines with "+" continuations joined to the line they continue
proc shares::logical_lines {text} {
    set lines {}
    foreach line [split $text \n] {
        if {[string index $line 0] eq "+" && [llength $lines] > 0} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }
    return $lines
}

# Index of the first line matching the pattern, from the given line on
proc shares::find_line {lines pattern {from 0}} {
    for {set i $from} {$i < [llength $lines]} {incr i} {
        if {[regexp -nocase -- $pattern [lindex $lines $i]]} {
            return $i
        }
    }
    return -1
}

# Lines of a subcircuit: the index of its .subckt line and of its .ends line
proc shares::subcircuit {lines name} {
    set first [find_line $lines "^\\.subckt\\s+$name\\s"]
    if {$first < 0} {
        error "energy_shares: the deck defines no subcircuit $name"
    }
    if {[find_line $lines "^\\.subckt\\s+$name\\s" [expr {$first + 1}]] >= 0} {
        error "energy_shares: the deck defines $name twice"
    }
    set last [find_line $lines {^\.ends} $first]
    if {$last < 0} {
        error "energy_shares: subcircuit $name has no .ends"
    }
    return [list $first $last]
}

# Name, nets, subcircuit and parameters of an instance line; an element line
# gives its name and every other word as nets
proc shares::parts {line} {
    set words [regexp -all -inline {\S+} $line]
    if {![string match -nocase x* [lindex $words 0]]} {
        return [list [lindex $words 0] [lrange $words 1 end] "" {}]
    }
    set count [llength $words]
    while {$count > 0 && [string first = [lindex $words [expr {$count - 1}]]] >= 0} {
        incr count -1
    }
    return [list [lindex $words 0] [lrange $words 1 $count-2] [lindex $words $count-1] [lrange $words $count end]]
}

proc shares::rename_nets {line renames} {
    set words [regexp -all -inline {\S+} $line]
    set count [llength [lindex [parts $line] 1]]
    for {set i 1} {$i <= $count} {incr i} {
        set key [string tolower [lindex $words $i]]
        if {[dict exists $renames $key]} {
            lset words $i [dict get $renames $key]
        }
    }
    return [join $words]
}

proc shares::port_index {header port} {
    set index [lsearch -exact [string tolower [lrange [regexp -all -inline {\S+} $header] 2 end]] $port]
    if {$index < 0} {
        error "energy_shares: '$header' has no port $port"
    }
    return $index
}

# Supplies that a line of the deck touches
proc shares::used_supplies {line} {
    set nets [string tolower [lindex [parts $line] 1]]
    return [lmap supply {vdd vpc} {expr {$supply in $nets ? $supply : [continue]}}]
}

# A line of a subcircuit that draws from a supply, that is, neither a comment
# nor a capacitor
proc shares::draws {line} {
    lassign [parts $line] name nets subckt
    if {$name eq "" || [string index $name 0] in {* . +}} {
        return 0
    }
    if {[string match -nocase c* $name] || [string match -nocase *cap* $subckt]} {
        return 0
    }
    return [expr {[llength [used_supplies $line]] > 0}]
}

# The split copy of a macro deck's text. xseq in gurnard_ram and each listed
# block of gr_core take VDD, and VPC where they use it, through a zero-volt
# source of their own at the top level; every other instance of gr_core that
# touches a supply must be a capacitor. Returns the deck text and the split,
# a list of {block supply source}.
proc shares::split_deck {text blocks {sequencer seq} {split_supplies {vdd vpc}}} {
    set lines [logical_lines $text]
    set split {}

    # gr_core: a port for each block supply
    lassign [subcircuit $lines gr_core] first last
    set core_ports {}
    set seen {}
    for {set i [expr {$first + 1}]} {$i < $last} {incr i} {
        set line [lindex $lines $i]
        set instance [string tolower [string range [lindex [parts $line] 0] 1 end]]
        if {[string match -nocase x* $line] && $instance in $blocks} {
            lappend seen $instance
            set supplies [used_supplies $line]
            if {"vdd" ni $supplies} {
                error "energy_shares: block x$instance of gr_core takes no VDD"
            }
            set supplies [lmap supply $supplies {expr {$supply in $split_supplies ? $supply : [continue]}}]
            set renames {}
            foreach supply $supplies {
                set port [string toupper ${supply}_$instance]
                dict set renames $supply $port
                lappend core_ports $port
                lappend split [list $instance $supply v${supply}_$instance]
            }
            lset lines $i [rename_nets $line $renames]
        } elseif {[draws $line]} {
            error "energy_shares: [lindex [parts $line] 0] of gr_core draws from a supply without a source of its own"
        }
    }
    foreach block $blocks {
        if {$block ni $seen} {
            error "energy_shares: gr_core has no block x$block"
        }
    }
    lset lines $first "[lindex $lines $first] [join $core_ports]"

    # gurnard_ram: the sequencer's own VDD, the core's ports passed through
    lassign [subcircuit $lines gurnard_ram] first last
    set header [lindex $lines $first]
    set ram_vdd [port_index $header vdd]
    set ram_vpc [port_index $header vpc]
    set sequencer_port [string toupper vdd_$sequencer]
    set sequencer_renames [expr {"vdd" in $split_supplies ? [dict create vdd $sequencer_port] : {}}]
    set found {}
    for {set i [expr {$first + 1}]} {$i < $last} {incr i} {
        set line [lindex $lines $i]
        lassign [parts $line] name nets subckt parameters
        if {[string equal -nocase $name x$sequencer]} {
            lset lines $i [rename_nets $line $sequencer_renames]
            lappend found sequencer
        } elseif {[string equal -nocase $subckt gr_core]} {
            lset lines $i [join [list $name {*}$nets {*}$core_ports $subckt {*}$parameters]]
            lappend found core
        } elseif {[draws $line]} {
            error "energy_shares: $name of gurnard_ram draws from a supply without a source of its own"
        }
    }
    if {[lsort $found] ne {core sequencer}} {
        error "energy_shares: gurnard_ram holds no single x$sequencer and gr_core"
    }
    set ram_ports $core_ports
    if {[dict size $sequencer_renames] > 0} {
        set split [linsert $split 0 [list $sequencer vdd v[string tolower vdd_$sequencer]]]
        set ram_ports [linsert $ram_ports 0 $sequencer_port]
    }
    lset lines $first "$header [join $ram_ports]"

    # Top level: the macro's instance on the block nets, each fed from the
    # common node through its source
    set instance -1
    for {set i 0} {$i < [llength $lines]} {incr i} {
        if {[string equal -nocase [lindex [parts [lindex $lines $i]] 2] gurnard_ram]} {
            if {$instance >= 0} {
                error "energy_shares: the deck holds more than one gurnard_ram"
            }
            set instance $i
        }
    }
    if {$instance < 0} {
        error "energy_shares: the deck holds no gurnard_ram"
    }
    lassign [parts [lindex $lines $instance]] name nets subckt parameters
    if {[llength [regexp -all -inline {\S+} $header]] - 2 != [llength $nets]} {
        error "energy_shares: $name has [llength $nets] nets for the ports of gurnard_ram"
    }
    set common [dict create vdd [lindex $nets $ram_vdd] vpc [lindex $nets $ram_vpc]]
    set sources {}
    set added {}
    foreach entry $split {
        lassign $entry block supply source
        set net [string tolower ${supply}_$block]
        if {[regexp -nocase "(^|\\s|\\()($net|$source)(\\s|\\)|\$)" $text]} {
            error "energy_shares: the deck already uses the name $net or $source"
        }
        lappend added $net
        lappend sources "$source [dict get $common $supply] $net 0"
    }
    set line [join [list $name {*}$nets {*}$added $subckt {*}$parameters]]
    lset lines $instance [join [list $line "* a supply source for each block" {*}$sources] \n]

    return [list [join $lines \n] $split]
}

# The control block of a deck, as tools/stimulus.tcl writes it
proc shares::control_text {stop saves wavefile step largest start} {
    set channel [file tempfile path]
    control $channel $stop $saves $wavefile $step $largest $start
    seek $channel 0
    set text [read $channel]
    close $channel
    file delete $path
    return $text
}

# The deck with its control block written again by the generator's own
# procedure, saving the extra vectors into a wave file of its own. A control
# block that the procedure would not write as it stands is refused, so the
# copy keeps the deck's own method, step and tolerances.
proc shares::new_control {text extra wavefile} {
    set lines [lmap line [split $text \n] {expr {[string trim $line] eq "" ? [continue] : $line}}]
    set options [find_line $lines {^\.options\s+method=gear\s*$}]
    set start [find_line $lines {^\.control\s*$}]
    set stop [find_line $lines {^\.endc\s*$}]
    if {$options < 0 || $start != $options + 1 || $stop < $start} {
        error "energy_shares: the deck has no '.options method=gear' before its control block"
    }
    set block [lrange $lines $options $stop]
    set tran [lsearch -inline -regexp $block {^tran\s}]
    set wrdata [lsearch -inline -regexp $block {^wrdata\s}]
    if {![regexp {^tran\s+(\S+)\s+(\S+)\s+0\s+(\S+)\s*(\S*)\s*$} $tran -> step stop_time largest begin]} {
        error "energy_shares: the deck's tran line '$tran' is not 'tran STEP STOP 0 LARGEST ?START?'"
    }
    set saves [lrange $wrdata 2 end]
    set written [lmap line [split [control_text $stop_time $saves [lindex $wrdata 1] $step $largest $begin] \n] {
        expr {[string trim $line] eq "" || $line eq ".end" ? [continue] : $line}
    }]
    if {$written ne $block} {
        error "energy_shares: the deck's control block is not the one that tools/stimulus.tcl writes"
    }
    set tail [lrange $lines [expr {$stop + 1}] end]
    if {[string trim [lindex $tail end]] ne ".end"} {
        error "energy_shares: the deck does not end with .end"
    }
    set body [join [concat [lrange $lines 0 [expr {$options - 1}]] [lrange $tail 0 end-1]] \n]
    return "$body[control_text $stop_time [concat $saves $extra] $wavefile $step $largest $begin]"
}

# Relative includes made absolute, so the copy runs in a folder of its own
proc shares::anchor_includes {text folder} {
    set lines {}
    foreach line [split $text \n] {
        if {[regexp -nocase {^(\.include\s+)"?([^"\s]+)"?\s*$} $line -> keyword path] && [file pathtype $path] eq "relative"} {
            set line "$keyword[file join $folder $path]"
        }
        lappend lines $line
    }
    return [join $lines \n]
}

# Energy from VDD and VPC in each access, in joules, of the summed currents of
# the given zero-volt sources. meas/energy.tcl integrates the supply sources,
# whose current is negative while they deliver, so the block currents are
# negated and summed before they are handed over.
proc shares::energy {data cycles vdd_sources vpc_sources} {
    foreach {supply sources} [list vdd $vdd_sources vpc $vpc_sources] {
        set total [lmap t [wave::column $data time] {expr {0.0}}]
        foreach source $sources {
            set total [lmap sum $total current [wave::column $data i($source)] {expr {$sum - $current}}]
        }
        dict set data i($supply) $total
    }
    return [energy::measure $data $cycles]
}

# Shares of each block, the sum of the blocks, the blocks' VPC netted at each
# time step as the bench nets it, in pJ: a dict of block -> label -> {vdd vpc},
# with blocks "sum" and "net"
proc shares::measure {data cycles split} {
    set result {}
    set vdd_all {}
    set vpc_all {}
    foreach block [lsort -unique [lmap entry $split {lindex $entry 0}]] {
        set vdd_sources {}
        set vpc_sources {}
        foreach entry [lsearch -all -inline -index 0 $split $block] {
            lassign $entry - supply source
            lappend ${supply}_sources $source
            lappend ${supply}_all $source
        }
        foreach row [energy $data $cycles $vdd_sources $vpc_sources] {
            lassign $row label vdd vpc
            dict set result $block $label [list [expr {1e12 * $vdd}] [expr {[llength $vpc_sources] ? 1e12 * $vpc : ""}]]
        }
    }
    set sums {}
    foreach cycle $cycles {
        set label [lindex $cycle 1]
        set vdd 0.0
        set vpc 0.0
        dict for {block figures} $result {
            lassign [dict get $figures $label] block_vdd block_vpc
            set vdd [expr {$vdd + $block_vdd}]
            if {$block_vpc ne ""} {
                set vpc [expr {$vpc + $block_vpc}]
            }
        }
        dict set sums $label [list $vdd $vpc]
    }
    dict set result sum $sums
    foreach row [energy $data $cycles $vdd_all $vpc_all] {
        lassign $row label vdd vpc
        dict set result net $label [list [expr {1e12 * $vdd}] [expr {1e12 * $vpc}]]
    }
    return $result
}

# Lines of ngspice's log that void a run
proc shares::log_faults {text} {
    set faults {}
    foreach line [split $text \n] {
        if {[regexp -nocase {error|warning|too small|singular|abort|fail|unknown|not found|cannot|can't|no such} $line]} {
            lappend faults [string trim $line]
        }
    }
    return $faults
}

proc shares::check_log {path} {
    set text [read_text $path]
    set faults [log_faults $text]
    if {[llength $faults] > 0} {
        error "energy_shares: $path reports [llength $faults] problems, first '[lindex $faults 0]'"
    }
    if {![regexp {No\. of Data Rows : [1-9]} $text]} {
        error "energy_shares: $path shows no finished transient run"
    }
    return $text
}

# Figures that a measurement script prints as 'name = value'
proc shares::figures {text} {
    set result {}
    foreach line [split $text \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            dict set result $name $value
        }
    }
    return $result
}

proc shares::bench_figures {wavefile vdd} {
    global root
    set text [exec env SIGNOFF_VDD=$vdd tclsh [file join $root meas energy.tcl] $wavefile \
        [file join $root bench energy.cycles] [file join $root bench energy.expect] 2>@1]
    set result [figures $text]
    if {![dict exists $result errors] || [dict get $result errors] != 0} {
        error "energy_shares: $wavefile reads wrong bits or gives no error count: $text"
    }
    return $result
}

# Shares of copies that each split some supplies, every supply's figures
# taken from the copy that split it. Results are a list of {supplies shares}.
proc shares::merge {results} {
    set merged {}
    foreach result $results {
        lassign $result supplies shares
        dict for {block figures} $shares {
            dict for {label pair} $figures {
                set entry [expr {[dict exists $merged $block $label] ? [dict get $merged $block $label] : {{} {}}}]
                foreach supply $supplies {
                    set index [lsearch -exact {vdd vpc} $supply]
                    lset entry $index [lindex $pair $index]
                }
                dict set merged $block $label $entry
            }
        }
    }
    return $merged
}

# Differences of the blocks from the bench: VDD summed, VPC netted
proc shares::differences {shares bench cycles} {
    set result {}
    foreach cycle $cycles {
        set label [lindex $cycle 1]
        lassign [dict get $shares sum $label] vdd
        lassign [dict get $shares net $label] - vpc
        dict set result $label [list [expr {$vdd - [dict get $bench e_${label}_vdd_pj]}] \
            [expr {$vpc - [dict get $bench e_${label}_vpc_pj]}]]
    }
    return $result
}

proc shares::worst {differences} {
    set worst 0.0
    dict for {label pair} $differences {
        foreach value $pair {
            set worst [expr {max($worst, abs($value))}]
        }
    }
    return $worst
}

# A figure to the femtojoule, with no sign on a zero
proc shares::cell {value {format %.3f}} {
    if {$value eq ""} {
        return ""
    }
    return [format $format [expr {round(1e3 * $value) / 1e3}]]
}

proc shares::table {shares split cycles measured differences} {
    set labels [lmap cycle $cycles {lindex $cycle 1}]
    set rows {}
    lappend rows "| Block | [join [lmap label $labels {string cat "$label VDD (pJ) | VPC (pJ)"}] { | }] |"
    lappend rows "|---|[string repeat ---|---| [llength $labels]]"
    set blocks {}
    foreach entry $split {
        if {[lindex $entry 0] ni $blocks} {
            lappend blocks [lindex $entry 0]
        }
    }
    set named [list {*}[lmap block $blocks {list "x$block" $block}] \
        {"Sum of the blocks" sum} {"Blocks, VPC netted at each step" net}]
    foreach pair $named {
        lassign $pair title key
        set cells {}
        foreach label $labels {
            lassign [dict get $shares $key $label] vdd vpc
            lappend cells [cell $vdd] [cell $vpc]
        }
        lappend rows "| $title | [join $cells { | }] |"
    }
    foreach pair $measured {
        lassign $pair title figures
        set cells {}
        foreach label $labels {
            lappend cells [cell [dict get $figures e_${label}_vdd_pj]] [cell [dict get $figures e_${label}_vpc_pj]]
        }
        lappend rows "| $title | [join $cells { | }] |"
    }
    set cells {}
    foreach label $labels {
        lassign [dict get $differences $label] vdd vpc
        lappend cells [cell $vdd %+.3f] [cell $vpc %+.3f]
    }
    lappend rows "| Sum (VDD) and net (VPC) less bench | [join $cells { | }] |"
    return [join $rows \n]
}

# Shell commands run side by side, each in its folder with its output in its
# log. Returns the exit status of each and the CPU seconds of all.
proc shares::run {jobs} {
    set script ""
    foreach job $jobs {
        lassign $job folder command log
        file delete $log.status
        append script "( cd '$folder' && ( $command ) > '$log' 2>&1; echo \$? > '$log.status' ) &\n"
    }
    append script "wait\ntimes\n"
    if {[catch {exec sh -c $script} output]} {
        error "energy_shares: the shell did not run the jobs: $output"
    }
    set times [regexp -all -inline {(\d+)m([\d.]+)s} $output]
    if {[llength $times] != 12} {
        error "energy_shares: no CPU times from the shell: $output"
    }
    set cpu 0.0
    foreach {- minutes seconds} [lrange $times 6 end] {
        set cpu [expr {$cpu + 60 * $minutes + $seconds}]
    }
    set codes {}
    foreach job $jobs {
        set log [lindex $job 2]
        set code [string trim [read_text $log.status]]
        if {![string is integer -strict $code]} {
            error "energy_shares: no exit status in $log.status"
        }
        lappend codes $code
    }
    return [list $codes $cpu]
}

proc shares::main {arguments} {
    global root
    variable blocks
    variable sequencer
    variable limit_pj
    variable copies
    if {[llength $arguments] > 1} {
        error "usage: energy_shares.tcl ?FOLDER?"
    }
    set folder [file normalize [expr {[llength $arguments] ? [lindex $arguments 0] : [file join $root build energy_shares]}]]
    cd $root
    foreach path {build/gr_seq_syn.sp build/layout/gr_array.gds} {
        if {![file isfile $path]} {
            error "energy_shares: no $path, run make synth array-layout"
        }
    }
    file mkdir $folder

    # The layout as the bench extracts it
    set base [file join $folder layout_base]
    file delete -force $base
    file copy [file join $root build layout] $base
    set gds [lindex [exec md5sum [file join $base gr_array.gds]] 0]

    # The bench as CI runs it
    set bench_folder [file join $folder bench]
    file delete -force $bench_folder
    set command "signoff sim signoff/gurnard_ram.toml energy --corner tt --samples 0 -j 1 --out '$bench_folder'"
    lassign [run [list [list $root $command [file join $folder bench.log]]]] code bench_cpu
    if {$code ni {0 1}} {
        error "energy_shares: signoff sim exited with $code (see [file join $folder bench.log])"
    }
    if {[lindex [exec md5sum [file join $root build layout gr_array.gds]] 0] ne $gds} {
        error "energy_shares: build/layout/gr_array.gds changed while the bench ran"
    }
    set runs [glob -nocomplain -directory [file join $bench_folder spec energy] */run.sp]
    if {[llength $runs] != 1} {
        error "energy_shares: expected one run of the energy bench in $bench_folder, found [llength $runs]"
    }
    set run_folder [file dirname [lindex $runs 0]]
    set bench_log [check_log [file join $run_folder run.log]]
    set deck [read_text [file join $run_folder run.sp]]
    if {![regexp -line {^\.param vdd=(\S+)$} $deck -> vdd]} {
        error "energy_shares: the bench deck sets no vdd"
    }
    set bench [bench_figures [file join $run_folder energy.txt] $vdd]

    # Split copies, run side by side
    set split_folder [file join $folder split]
    file delete -force $split_folder
    file mkdir $split_folder
    file copy [file join $bench_folder spice .spiceinit] $split_folder
    set jobs {}
    set runs {}
    set split {}
    foreach supplies $copies {
        set name [join $supplies _]
        lassign [split_deck $deck $blocks $sequencer $supplies] text copy_split
        set text [new_control $text [lmap entry $copy_split {string cat i( [lindex $entry 2] )}] $name.txt]
        write_text [file join $split_folder $name.sp] [anchor_includes $text $run_folder]
        lappend jobs [list $split_folder "ngspice -b $name.sp" [file join $split_folder $name.log]]
        lappend runs [list $supplies $name $copy_split]
        foreach entry $copy_split {
            if {$entry ni $split} {
                lappend split $entry
            }
        }
    }
    lassign [run $jobs] codes split_cpu

    # Shares
    set cycles [energy::read_cycles [file join $root bench energy.cycles]]
    set measured {}
    set results {}
    foreach copy $runs code $codes {
        lassign $copy supplies name copy_split
        set log [file join $split_folder $name.log]
        if {$code != 0} {
            error "energy_shares: ngspice exited with $code on the copy $name.sp (see $log)"
        }
        set text [check_log $log]
        foreach note [regexp -all -inline -line {^Note: Compatibility modes.*$} $bench_log] {
            if {[string first $note $text] < 0} {
                error "energy_shares: the copy $name.sp ran without '$note'"
            }
        }
        set wavefile [file join $split_folder $name.txt]
        lappend measured [list "Copy with [string toupper [join $supplies " and "]] split, meas/energy.tcl" [bench_figures $wavefile $vdd]]
        lappend results [list $supplies [measure [wave::read $wavefile] $cycles $copy_split]]
    }
    lappend measured [list "Bench, meas/energy.tcl" $bench]
    set shares [merge $results]
    set differences [differences $shares $bench $cycles]
    set worst [worst $differences]

    set commit [exec git -C $root rev-parse --short HEAD]
    if {[exec git -C $root status --porcelain --untracked-files=no] ne ""} {
        append commit " (working tree with changes)"
    }
    set lines [list "# Access energy by block at tt" ""]
    lappend lines "Commit $commit, extracted gr_array (GDS md5 $gds, copied to layout_base). The bench is `signoff sim signoff/gurnard_ram.toml energy --corner tt --samples 0 -j 1` in bench/. Copies of its deck in split/ ([join [lmap supplies $copies {string cat [join $supplies _].sp}] ", "]) give each block a zero-volt source of its own on [join [lmap supplies $copies {string toupper [join $supplies " and "]}] ", and in the other on "], where the block uses it. A block's VPC share counts only the charge it draws, so the VPC shares do not add up to the bench figure, which nets the charge returned at each time step."
    lappend lines ""
    lappend lines [table $shares $split $cycles $measured $differences]
    lappend lines ""
    lappend lines "Largest difference [format %.3f $worst] pJ, allowed $limit_pj pJ."
    lappend lines "CPU time: bench [format %.0f $bench_cpu] s, copies [format %.0f $split_cpu] s."
    write_text [file join $folder shares.md] "[join $lines \n]\n"
    puts [join $lines \n]

    if {$worst > $limit_pj} {
        error "energy_shares: the blocks differ from the bench by [format %.3f $worst] pJ, more than $limit_pj pJ"
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {shares::main $argv} message]} {
        puts stderr $message
        exit 1
    }
}
