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

# A buf_2 on every output bit, so the core sees kit edges
yosys iopadmap -outpad sky130_fd_sc_hd__buf_2 A:X -bits
yosys opt_clean -purge

# Checks and outputs
yosys check -assert
yosys tee -o [file join $build ${top}_syn.stat] stat -liberty $liberty
yosys write_verilog -noattr [file join $build ${top}_syn.v]
yosys select $top
yosys write_json -selected [file join $build ${top}_syn.json]
