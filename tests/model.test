# Tests of meas/model.tcl on synthetic waveforms

package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root meas model.tcl]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] model-test-[pid]]
file mkdir $scratch

set blocks {array rowdec coldec assist timer sense0 sense1 sense2 sense3 wdrv0 wdrv1 wdrv2 wdrv3}

# A wrdata file: 1 ns points from 0 to 600 ns. Each named source carries a
# 10 ns pulse of 'amps' in every window that lists it, as {start source amps}.
proc synthetic {name vectors pulses {shape {}}} {
    set path [file join $::scratch $name]
    set out [open $path w]
    puts $out "time [join $vectors]"
    for {set n 0} {$n <= 600} {incr n} {
        set t [expr {$n * 1e-9}]
        set row [list [format %.9g $t]]
        foreach vector $vectors {
            set value 0.0
            if {[dict exists $shape $vector]} {
                set value [{*}[dict get $shape $vector] $t]
            }
            foreach pulse $pulses {
                lassign $pulse start source amps
                if {$source eq $vector && $t >= $start + 1e-9 && $t <= $start + 11e-9} {
                    set value [expr {$value + $amps}]
                }
            }
            lappend row $value
        }
        puts $out [join $row]
    }
    close $out
    return $path
}

# Core waveform: every block draws 1 pC per window, scaled by its own factor
proc core_pulses {scale} {
    set pulses {}
    set factor 1
    foreach block $::blocks {
        foreach start {2e-7 3e-7 4e-7} extra {1.0 1.5 2.0} {
            lappend pulses [list $start i(v$block) [expr {$scale * 1e-4 * $factor * $extra}]]
        }
        incr factor
    }
    return $pulses
}

proc core_vectors {} {
    set vectors {}
    foreach block $::blocks { lappend vectors i(v$block) }
    return $vectors
}

set windows {{2e-7 read0_after1} {3e-7 write1_over0} {4e-7 read1_after0}}
set sequencer_windows {{2e-7 read} {3e-7 write} {4e-7 idle} {5e-7 read_again}}
set lines {dip_read0 0.8 rise_read0 0.0 dip_read1 0.4 rise_read1 0.3}

proc sequencer_file {name scale} {
    set pulses [list [list 2e-7 i(vseq) [expr {$scale * 2e-4}]] [list 3e-7 i(vseq) [expr {$scale * 3e-4}]] \
        [list 4e-7 i(vseq) [expr {$scale * 0.5e-4}]] [list 5e-7 i(vseq) [expr {$scale * 2e-4}]]]
    return [synthetic $name {i(vseq)} $pulses]
}

proc parameters_of {scale} {
    set core [model::charges [wave::read [synthetic core$scale.txt [core_vectors] [core_pulses $scale]]] \
        [core_vectors] $::windows]
    set sequencer [model::charges [wave::read [sequencer_file sequencer$scale.txt $scale]] {i(vseq)} $::sequencer_windows]
    return [model::parameters $core $sequencer 1.8 0.8 $::lines]
}

proc near {want got} {
    expr {[string is double -strict $got] && abs($got - $want) <= 1e-3 * abs($want)}
}

test model-1.1 {charge of each block in its window} -body {
    set core [model::charges [wave::read [synthetic core.txt [core_vectors] [core_pulses 1]]] [core_vectors] $windows]
    list [near 1e-12 [dict get $core read0_after1 i(varray)]] [near 3e-12 [dict get $core write1_over0 i(vrowdec)]] \
        [near 6e-12 [dict get $core read1_after0 i(vcoldec)]]
} -result {1 1 1}

test model-1.2 {windows given in the other order} -body {
    set data [wave::read [synthetic core.txt [core_vectors] [core_pulses 1]]]
    set forward [model::charges $data [core_vectors] $windows]
    set backward [model::charges $data [core_vectors] [lreverse $windows]]
    set same 1
    foreach label {read0_after1 write1_over0 read1_after0} {
        foreach source [core_vectors] {
            if {![near [dict get $forward $label $source] [dict get $backward $label $source]]} { set same 0 }
        }
    }
    set same
} -result 1

test model-1.3 {effective capacitances from the charges} -body {
    set p [parameters_of 1]
    # rowdec 2, 3 and 4 pC over three accesses, coldec 3 and 6 pC on reads, and
    # the four drivers 10 to 13 times 1.5 pC in the write
    list [near [expr {3e-12 / 1.8}] [dict get $p c_wordline]] \
        [near [expr {4.5e-12 / 1.8}] [dict get $p c_select_read]] \
        [near [expr {2e-12 / 1.8}] [dict get $p c_seq_read]] \
        [near [expr {(10 + 11 + 12 + 13) * 1.5e-12 / 4.0 / (1.8 * 1.0)}] [dict get $p c_dataline]]
} -result {1 1 1 1}

test model-1.4 {doubled currents give doubled capacitances} -body {
    set single [parameters_of 1]
    set double [parameters_of 2]
    set ratios {}
    foreach name {c_wordline c_select_read c_select_write c_timer c_assist c_sense c_out c_dataline c_cell c_seq_read c_seq_write c_seq_idle} {
        lappend ratios [format %.6f [expr {[dict get $double $name] / [dict get $single $name]}]]
    }
    lsort -unique $ratios
} -result 2.000000

test model-1.5 {sequencer charges by cycle, in both orders} -body {
    set data [wave::read [sequencer_file sequencer.txt 1]]
    set forward [model::charges $data {i(vseq)} $sequencer_windows]
    set backward [model::charges $data {i(vseq)} [lreverse $sequencer_windows]]
    list [near 3e-12 [dict get $forward write i(vseq)]] [near 3e-12 [dict get $backward write i(vseq)]] \
        [near 0.5e-12 [dict get $backward idle i(vseq)]]
} -result {1 1 1}

proc ramp {t0 t1 v0 v1 t} {
    if {$t <= $t0} { return $v0 }
    if {$t >= $t1} { return $v1 }
    return [expr {$v0 + ($v1 - $v0) * ($t - $t0) / ($t1 - $t0)}]
}

test model-2.1 {delay from an enable to the output} -body {
    set shape [dict create v(cse) {ramp 2.01e-7 2.02e-7 0 1.8} v(q0) {ramp 2.05e-7 2.06e-7 1.8 0}]
    set data [wave::read [synthetic delay.txt {v(cse) v(q0)} {} $shape]]
    near 4e-9 [model::delay $data v(cse) v(q0) 0.9 2e-7 2.5e-7]
} -result 1

test model-2.2 {swapped edge: the output moves before the enable} -body {
    set shape [dict create v(cse) {ramp 2.05e-7 2.06e-7 0 1.8} v(q0) {ramp 2.01e-7 2.02e-7 1.8 0}]
    set data [wave::read [synthetic swapped.txt {v(cse) v(q0)} {} $shape]]
    model::delay $data v(cse) v(q0) 0.9 2e-7 2.5e-7
} -returnCodes error -match glob -result {*before v(cse) rises*}

test model-2.3 {an output that never moves} -body {
    set shape [dict create v(cse) {ramp 2.01e-7 2.02e-7 0 1.8}]
    set data [wave::read [synthetic quiet.txt {v(cse) v(q0)} {} $shape]]
    model::delay $data v(cse) v(q0) 0.9 2e-7 2.5e-7
} -returnCodes error -match glob -result {*does not cross*}

# Level v0, ramping to v1 from t0 to t1, and back to v0 at t2
proc notch {t0 t1 t2 v0 v1 t} {
    if {$t >= $t2} { return $v0 }
    return [ramp $t0 $t1 $v0 $v1 $t]
}

test model-3.1 {data-line dip and rise of each read} -body {
    set shape [dict create]
    for {set s 0} {$s < 4} {incr s} {
        dict set shape v(dla$s) {notch 2.05e-7 2.1e-7 2.6e-7 0.8 0.0}
        dict set shape v(dlb$s) {ramp 4.05e-7 4.1e-7 0.8 1.1}
    }
    set vectors [dict keys $shape]
    set data [wave::read [synthetic lines.txt $vectors {} $shape]]
    set lines [model::lines $data 0.8 {{2e-7 read0} {4e-7 read1}}]
    list [near 0.8 [dict get $lines dip_read0]] [near 0.3 [dict get $lines rise_read1]] [dict get $lines dip_read1]
} -result {1 1 0.0}

test model-4.1 {VPC not below VDD} -body {
    set core [model::charges [wave::read [synthetic core.txt [core_vectors] [core_pulses 1]]] [core_vectors] $windows]
    set sequencer [model::charges [wave::read [sequencer_file sequencer.txt 1]] {i(vseq)} $sequencer_windows]
    model::parameters $core $sequencer 0.8 0.8 $lines
} -returnCodes error -match glob -result {*is not above VPC*}

test model-4.2 {a block missing from the core bench} -body {
    set vectors [lrange [core_vectors] 1 end]
    set core [model::charges [wave::read [synthetic short.txt $vectors {}]] $vectors $windows]
    set sequencer [model::charges [wave::read [sequencer_file sequencer.txt 1]] {i(vseq)} $sequencer_windows]
    model::parameters $core $sequencer 1.8 0.8 $lines
} -returnCodes error -match glob -result {*no charge of i(varray)*}

test model-4.3 {missing waveform file} -body {
    wave::read [file join $scratch none.txt]
} -returnCodes error -match glob -result {*no readable file*}

test model-4.4 {window past the end of the run} -body {
    set data [wave::read [sequencer_file sequencer.txt 1]]
    model::charges $data {i(vseq)} {{5.5e-7 late}}
} -returnCodes error -match glob -result {*after the run*}

test model-4.5 {a figure that is not a number} -body {
    model::figures "e_max_pj = nan-ish"
} -returnCodes error -match glob -result {*e_max_pj*}

test model-4.6 {error against the transistors} -body {
    list [near 10.0 [model::error_pct 4.5 5.0]] [near 10.0 [model::error_pct 5.5 5.0]]
} -result {1 1}

test model-4.7 {the model bench fails without its sign-off files} -body {
    set status [catch {exec env -u SIGNOFF_HEADER -u SIGNOFF_NETLIST [info nameofexecutable] \
        [file join $root tools model_bench.tcl] 2>@1} message]
    list $status [string match "*SIGNOFF_HEADER is not set*" $message]
} -result {1 1}

# The model's energy equations on the energy deck's sequence, with round
# capacitances: a term counted twice or left out moves one of these figures
test model-5.1 {energy of each access from the model's equations} -body {
    set vvp [file join $scratch energy.vvp]
    exec iverilog -g2012 -s gr_model_energy_tb -o $vvp \
        [file join $root rtl gr_clkgate.sv] [file join $root rtl gr_seq.sv] [file join $root model gr_energy.sv] \
        [file join $root model gurnard_ram_model.sv] [file join $root tb gr_model_energy_tb.sv]
    set text [exec vvp -n $vvp +vdd=1.8 +vpc=0.8 +c_seq_read=100e-15 +c_seq_write=200e-15 +c_wordline=10e-15 \
        +c_select_read=20e-15 +c_select_write=30e-15 +c_timer=5e-15 +c_timer_write=1e-15 +c_assist=50e-15 \
        +c_sense=4e-15 +c_sense_write=2e-15 +c_out=3e-15 +c_cell=1e-15 +c_dataline=40e-15 \
        +dip_read0=0.8 +rise_read0=0 +dip_read1=0.4 +rise_read1=0.3 +i_leak=0 +access_ns=9]
    set figures [model::figures $text]
    # read0: 3.24 V2 x 151 fF + 4 x 40 fF x 0.8 V x 0.8 V
    # write: 3.24 V2 x 299 fF + 4 x 40 fF x 1.8 V x 1.0 V + 4 flips x 1 fF x 3.24 V2
    # read1: 3.24 V2 x 151 fF + 4 x 40 fF x (0.8 x 0.4 + 1.8 x 0.3) V2 + 4 outputs x 3 fF x 3.24 V2
    list [near 0.59164 [dict get $figures e_read0_after1_pj]] [near 1.26972 [dict get $figures e_write1_over0_pj]] \
        [near 0.66572 [dict get $figures e_read1_after0_pj]] [near 1.26972 [dict get $figures e_max_pj]] \
        [near 9 [dict get $figures access_ns]]
} -result {1 1 1 1 1}

file delete -force $scratch
cleanupTests
