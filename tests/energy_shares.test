# Tests of tools/energy_shares.tcl on a small deck and synthetic waveforms

package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tools energy_shares.tcl]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] energy-shares-test-[pid]]
file mkdir $scratch

# A macro of two blocks, a and b, with a decoupling capacitor on VDD
set core {
.subckt gr_core N1 Q VDD VPC
+ VSS
xa N1 VDD VPC VSS blk_a
xb N1 Q VDD VSS blk_b
xdecvdd VDD VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
.ends gr_core}
set control {
.options method=gear
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vdd) vdd#branch
tran 50p 8e-07 0 2n
wrdata energy.txt v(vdd) i(vdd)
.endc
.param vdd=1.8
.end
}

proc deck {{core_text ""} {control_text ""}} {
    if {$core_text eq ""} {
        set core_text $::core
    }
    if {$control_text eq ""} {
        set control_text $::control
    }
    return "* two blocks
.include cells.spice
.subckt gurnard_ram CLK Q VDD VPC VSS
xseq CLK N1 VDD VSS gr_seq
xcore N1 Q VDD VPC VSS gr_core
.ends gurnard_ram
$core_text
vdd vdd_src 0 1.8
xram clk q vdd vpc 0 gurnard_ram
$control_text"
}

proc split_lines {args} {
    lassign [shares::split_deck [deck {*}$args] {a b}] text split
    return [split $text \n]
}

test energy_shares-1.1 {each block and the sequencer on its own nets} -body {
    set lines [split_lines]
    list [lsearch -inline $lines xa*] [lsearch -inline $lines xb*] [lsearch -inline $lines xseq*] \
        [lsearch -inline $lines xram*] [lsearch -inline $lines xdecvdd*]
} -result {{xa N1 VDD_A VPC_A VSS blk_a} {xb N1 Q VDD_B VSS blk_b} {xseq CLK N1 VDD_SEQ VSS gr_seq}\
 {xram clk q vdd vpc 0 vdd_seq vdd_a vpc_a vdd_b gurnard_ram} {xdecvdd VDD VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30}}

test energy_shares-1.2 {ports passed down and a source for each block supply} -body {
    set lines [split_lines]
    list {*}[lsearch -all -inline $lines {.subckt*}] [lsearch -inline $lines xcore*] {*}[lsearch -all -inline -regexp $lines {^vv}]
} -result {{.subckt gurnard_ram CLK Q VDD VPC VSS VDD_SEQ VDD_A VPC_A VDD_B}\
 {.subckt gr_core N1 Q VDD VPC  VSS VDD_A VPC_A VDD_B}\
 {xcore N1 Q VDD VPC VSS VDD_A VPC_A VDD_B gr_core}\
 {vvdd_seq vdd vdd_seq 0} {vvdd_a vdd vdd_a 0} {vvpc_a vpc vpc_a 0} {vvdd_b vdd vdd_b 0}}

test energy_shares-1.3 {split list} -body {
    lindex [shares::split_deck [deck] {a b}] 1
} -result {{seq vdd vvdd_seq} {a vdd vvdd_a} {a vpc vvpc_a} {b vdd vvdd_b}}

test energy_shares-1.4 {VPC split alone, the sequencer left on the common VDD} -body {
    lassign [shares::split_deck [deck] {a b} seq vpc] text split
    set lines [split $text \n]
    list $split [lsearch -inline $lines xseq*] [lsearch -inline $lines xb*] [lsearch -inline $lines xram*]
} -result {{{a vpc vvpc_a}} {xseq CLK N1 VDD VSS gr_seq} {xb N1 Q VDD VSS blk_b} {xram clk q vdd vpc 0 vpc_a gurnard_ram}}

test energy_shares-1.5 {an unlisted instance on a supply is refused} -body {
    shares::split_deck [deck [string map {"xb N1" "xc N1 VDD VSS blk_c\nxb N1"} $core]] {a b}
} -returnCodes error -match glob -result {*xc of gr_core draws from a supply*}

test energy_shares-1.6 {a resistor on a supply is refused} -body {
    shares::split_deck [deck [string map {"xb N1" "r1 VDD N1 1k\nxb N1"} $core]] {a b}
} -returnCodes error -match glob -result {*r1 of gr_core draws from a supply*}

test energy_shares-1.7 {a listed block that is not there} -body {
    shares::split_deck [deck] {a b c}
} -returnCodes error -match glob -result {*gr_core has no block xc*}

test energy_shares-1.8 {a block on no VDD} -body {
    shares::split_deck [deck [string map {"xb N1 Q VDD VSS" "xb N1 Q VSS"} $core]] {a b}
} -returnCodes error -match glob -result {*xb of gr_core takes no VDD*}

test energy_shares-1.9 {a name that the deck already uses} -body {
    shares::split_deck [deck [string map {"xb N1 Q" "xb vdd_a Q"} $core]] {a b}
} -returnCodes error -match glob -result {*already uses the name vdd_a*}

test energy_shares-2.1 {control block written again with the block currents} -body {
    set text [shares::new_control [deck] {i(vvdd_a) i(vvpc_a)} shares.txt]
    set lines [split $text \n]
    list [lsearch -inline $lines save*] [lsearch -inline $lines tran*] [lsearch -inline $lines wrdata*] \
        [lsearch -all $lines .end] [lindex $lines end-1] [lsearch -inline $lines .param*]
} -result {{save v(vdd) vdd#branch vvdd_a#branch vvpc_a#branch} {tran 50p 8e-07 0 2n}\
 {wrdata shares.txt v(vdd) i(vdd) i(vvdd_a) i(vvpc_a)} 24 .end {.param vdd=1.8}}

test energy_shares-2.2 {a control block of other tolerances is refused} -body {
    shares::new_control [deck "" [string map {"set wr_vecnames" "set wr_vecnames\noption reltol=1e-4"} $control]] {} shares.txt
} -returnCodes error -match glob -result {*not the one that tools/stimulus.tcl writes*}

test energy_shares-2.3 {another method is refused} -body {
    shares::new_control [deck "" [string map {method=gear method=trap} $control]] {} shares.txt
} -returnCodes error -match glob -result {*no '.options method=gear'*}

test energy_shares-2.4 {relative includes anchored to the run folder} -body {
    lsearch -inline [split [shares::anchor_includes [deck] /runs/tt] \n] .include*
} -result {.include /runs/tt/cells.spice}

# Waveforms: 1 ns points to 500 ns at 1.8 and 0.8 V. The sequencer draws
# 10 uA, block a 5 uA from VDD and 5 uA from VPC, and block b returns 5 uA to
# VPC throughout and draws 20 uA from VDD from 300 ns on.
proc waves {} {
    set data [dict create]
    for {set step 0} {$step <= 500} {incr step} {
        set t [expr {$step * 1e-9}]
        dict lappend data time $t
        dict lappend data v(vdd) 1.8
        dict lappend data v(vpc) 0.8
        dict lappend data i(vvdd_seq) 10e-6
        dict lappend data i(vvdd_a) 5e-6
        dict lappend data i(vvpc_a) 5e-6
        dict lappend data i(vvdd_b) [expr {$step >= 300 ? 20e-6 : 0.0}]
        dict lappend data i(vvpc_b) -5e-6
    }
    return $data
}
set split {{seq vdd vvdd_seq} {a vdd vvdd_a} {a vpc vvpc_a} {b vdd vvdd_b} {b vpc vvpc_b}}
set cycles {{1e-07 first} {3e-07 second}}

proc near {expected actual} {
    if {[llength $expected] != [llength $actual]} {
        return 0
    }
    foreach want $expected got $actual {
        if {$want eq "" || $got eq ""} {
            if {$want ne $got} {
                return 0
            }
        } elseif {abs($got - $want) > 1e-6} {
            return 0
        }
    }
    return 1
}
customMatch near near

proc pick {shares keys} {
    set result {}
    foreach key $keys {
        lappend result {*}[dict get $shares {*}$key]
    }
    return $result
}

test energy_shares-3.1 {VDD shares} -body {
    pick [shares::measure [waves] $cycles $split] {{seq first} {seq second} {b first} {b second}}
} -match near -result {1.8 {} 1.8 {} 0 0 3.6 0}

test energy_shares-3.2 {VPC shares count only the charge drawn} -body {
    pick [shares::measure [waves] $cycles $split] {{a first} {b first}}
} -match near -result {0.9 0.4 0 0}

test energy_shares-3.3 {sum of the blocks and the blocks netted} -body {
    pick [shares::measure [waves] $cycles $split] {{sum first} {sum second} {net first} {net second}}
} -match near -result {2.7 0.4 6.3 0.4 2.7 0 6.3 0}

test energy_shares-3.4 {each supply taken from the copy that split it} -body {
    set vdd_copy [dict create a {first {0.9 {}}} b {first {0.1 {}}} sum {first {1.0 0.0}}]
    set vpc_copy [dict create a {first {0.0 0.4}} sum {first {0.0 0.4}}]
    set merged [shares::merge [list [list vdd $vdd_copy] [list vpc $vpc_copy]]]
    list [dict get $merged a first] [dict get $merged b first] [dict get $merged sum first]
} -result {{0.9 0.4} {0.1 {}} {1.0 0.4}}

test energy_shares-3.5 {differences from the bench, VDD summed and VPC netted} -body {
    set bench {e_first_vdd_pj 2.71 e_first_vpc_pj 0.0 e_second_vdd_pj 6.3 e_second_vpc_pj 0.05}
    set differences [shares::differences [shares::measure [waves] $cycles $split] $bench $cycles]
    concat [dict get $differences first] [dict get $differences second] [shares::worst $differences]
} -match near -result {-0.01 0 0 -0.05 0.05}

test energy_shares-3.6 {a missing block current} -body {
    shares::measure [dict remove [waves] i(vvdd_b)] $cycles $split
} -returnCodes error -match glob -result {*no vector i(vvdd_b)*}

test energy_shares-3.7 {table rows} -body {
    set shares [shares::measure [waves] $cycles $split]
    set bench {e_first_vdd_pj 2.7 e_first_vpc_pj 0.0 e_second_vdd_pj 6.3 e_second_vpc_pj 0.0}
    set table [shares::table $shares $split $cycles [list [list Bench $bench]] [shares::differences $shares $bench $cycles]]
    lmap line [split $table \n] {expr {[string match {| x*} $line] || [string match *less* $line] ? $line : [continue]}}
} -result {{| xseq | 1.800 |  | 1.800 |  |} {| xa | 0.900 | 0.400 | 0.900 | 0.400 |}\
 {| xb | 0.000 | 0.000 | 3.600 | 0.000 |} {| Sum (VDD) and net (VPC) less bench | +0.000 | +0.000 | +0.000 | +0.000 |}}

test energy_shares-4.1 {a clean log} -body {
    shares::log_faults "Note: Compatibility modes selected: hs a\nUsing KLU as Direct Linear Solver\nNo. of Data Rows : 1127"
} -result {}

test energy_shares-4.2 {warnings and errors in a log} -body {
    shares::log_faults "Warning: singular matrix\nok\nError: unknown parameter (xyz)\ndoAnalyses: TRAN:  Timestep too small"
} -result {{Warning: singular matrix} {Error: unknown parameter (xyz)} {doAnalyses: TRAN:  Timestep too small}}

test energy_shares-4.3 {a log of an unfinished run} -body {
    set path [file join $scratch unfinished.log]
    shares::write_text $path "Using KLU as Direct Linear Solver\n"
    shares::check_log $path
} -returnCodes error -match glob -result {*no finished transient run*}

test energy_shares-5.1 {exit status and CPU time of a command} -body {
    lassign [shares::run [list [list $scratch "echo ran; exit 3" [file join $scratch run.log]] \
        [list $scratch "pwd" [file join $scratch pwd.log]]]] codes cpu
    list $codes [string is double -strict $cpu] [string trim [viewFile [file join $scratch run.log]]] \
        [expr {[string trim [viewFile [file join $scratch pwd.log]]] eq [file normalize $scratch]}]
} -result {{3 0} 1 ran 1}

cleanupTests
file delete -force $scratch
