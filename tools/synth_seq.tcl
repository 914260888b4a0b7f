# Yosys synthesis of a sequencer to sky130_fd_sc_hd
#   yosys -c tools/synth_seq.tcl                    gr_seq
#   yosys -p 'tcl tools/synth_seq.tcl gr_bank_seq'  a top in rtl/ that instantiates gr_seq

set root [file normalize [file join [file dirname [info script]] ..]]
set build [file join $root build]
file mkdir $build
if {![info exists ::env(PDK_ROOT)]} {
    puts stderr "synth_seq: PDK_ROOT is not set"
    exit 1
}
set liberty $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
set top gr_seq
if {[info exists argv] && [llength $argv] > 0} {
    set top [lindex $argv 0]
}
set sources [lmap name [lsort -unique [list gr_clkgate gr_seq $top]] {file join $root rtl $name.sv}]

# Sources and kit cells
# read_verilog keeps gr_clkgate as its own module for the swap below, where
# read_slang would flatten it.
yosys read_liberty -lib $liberty
yosys read_verilog -sv {*}$sources
yosys hierarchy -check -top $top

# Swap the behavioural latch and AND for the kit's own clock gate. Its pins
# carry the same names, so only the cell type changes.
yosys chtype -map gr_clkgate sky130_fd_sc_hd__dlclkp_1 {*}[lsort -unique [list gr_seq $top]]
yosys hierarchy -check -top $top

# Generic synthesis and mapping
set avoid {-dont_use *lpflow* -dont_use *probe*}
yosys synth -top $top -flatten
yosys dfflibmap -liberty $liberty {*}$avoid
yosys abc -liberty $liberty {*}$avoid

# Kit buffers on the outputs that gates drive, so the core sees kit edges.
# A register output leaves straight from its flop, whose output stage drives
# even CA1 (about 26 fF) about as fast as the flop and a buf_2 did. WE (the
# assist, the decoder's write wait and four write drivers), DLPRE (15 fF) and
# the Q of a bank, which leaves the macro, keep a buf_2. The other enables see under 10 fF, where a
# buf_1 draws less and opens WLE about 20 ps later at ss, 85 C.
yosys iopadmap -outpad sky130_fd_sc_hd__buf_1 A:X -bits -ignore sky130_fd_sc_hd__dfxtp_1 Q
yosys chtype -set sky130_fd_sc_hd__buf_2 w:WE* w:DLPRE* w:Q* %u %u %ci1 t:sky130_fd_sc_hd__buf_1 %i
yosys opt_clean -purge

# Checks and outputs
yosys check -assert
yosys tee -o [file join $build ${top}_syn.stat] stat -liberty $liberty
yosys write_verilog -noattr [file join $build ${top}_syn.v]
yosys select $top
yosys write_json -selected [file join $build ${top}_syn.json]
