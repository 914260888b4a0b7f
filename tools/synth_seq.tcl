# Yosys synthesis of gr_seq to sky130_fd_sc_hd (yosys -c tools/synth_seq.tcl)

set root [file normalize [file join [file dirname [info script]] ..]]
set build [file join $root build]
file mkdir $build
if {![info exists ::env(PDK_ROOT)]} {
    puts stderr "synth_seq: PDK_ROOT is not set"
    exit 1
}
set liberty $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib

# Sources and kit cells
# read_verilog keeps gr_clkgate as its own module for the swap below, where
# read_slang would flatten it.
yosys read_liberty -lib $liberty
yosys read_verilog -sv [file join $root rtl gr_clkgate.sv] [file join $root rtl gr_seq.sv]
yosys hierarchy -check -top gr_seq

# Swap the behavioural latch and AND for the kit's own clock gate. Its pins
# carry the same names, so only the cell type changes.
yosys chtype -map gr_clkgate sky130_fd_sc_hd__dlclkp_1 gr_seq
yosys hierarchy -check -top gr_seq

# Generic synthesis and mapping
set avoid {-dont_use *lpflow* -dont_use *probe*}
yosys synth -top gr_seq -flatten
yosys dfflibmap -liberty $liberty {*}$avoid
yosys abc -liberty $liberty {*}$avoid

# A buf_2 on every output bit, so the core sees kit edges
yosys iopadmap -outpad sky130_fd_sc_hd__buf_2 A:X -bits
yosys opt_clean -purge

# Checks and outputs
yosys check -assert
yosys tee -o [file join $build gr_seq_syn.stat] stat -liberty $liberty
yosys write_verilog -noattr [file join $build gr_seq_syn.v]
yosys select gr_seq
yosys write_json -selected [file join $build gr_seq_syn.json]
