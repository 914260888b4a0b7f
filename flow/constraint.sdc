# Constraints of gr_seq for the stock OpenROAD flow

current_design gr_seq

# Clock
# CLK runs at 10 MHz with a duty cycle of 40 to 60 %, so either half of the
# cycle can be as short as 40 ns. The clock is drawn at 50 % and the 10 ns that
# a half can lose is charged as setup uncertainty between opposite edges.
set period 100.0
set duty_loss 10.0
create_clock -name CLK -period $period [get_ports CLK]
set_clock_uncertainty -setup $duty_loss -rise_from CLK -fall_to CLK
set_clock_uncertainty -setup $duty_loss -fall_from CLK -rise_to CLK

# Drivers and loads
# The pins are driven through a kit buffer as in the macro benches. Each
# output drives the decoders, write drivers or sense amplifiers of gr_core
# across the array, taken as 50 fF.
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.05 [all_outputs]

# Macro pins
# A budget is what a datasheet would give for the macro pin, counted from CLK at
# the pin, not from the tree inside. CEN, WEN, A and D must settle 20 ns before
# the rising edge and may change right after it, so the macro needs no hold
# time at its pins.
set sampled [get_ports {CEN WEN A[*] D[*]}]
set input_max 80.0
set_input_delay -clock CLK -max $input_max $sampled
set_input_delay -clock CLK -min 0.0 $sampled

# RSTN is released in the first 20 ns of the low phase, as the macro benches
# release it at the falling edge. This times its recovery and removal at both
# flop pairs and at the clock gate.
set reset_max 20.0
set_input_delay -clock CLK -clock_fall -max $reset_max [get_ports RSTN]
set_input_delay -clock CLK -clock_fall -min 0.0 [get_ports RSTN]

# Every output must settle within 10 ns of the edge that moves it, at the
# shortest half cycle, since gr_core starts its access on these levels.
set output_max 30.0
set_output_delay -clock CLK -max $output_max [all_outputs]
set_output_delay -clock CLK -clock_fall -max $output_max -add_delay [all_outputs]
set_output_delay -clock CLK -min 0.0 -add_delay [all_outputs]
set_output_delay -clock CLK -clock_fall -min 0.0 -add_delay [all_outputs]

# Reset to the enables
# An asserted RSTN closes an open access at once, whatever the clock, and its
# release moves no output because both flops of each pair are then clear. So
# RSTN gets 10 ns from its pin to every output instead of an edge. OpenSTA
# counts the port delays and the uncertainty into a max delay between ports,
# which is why they are added back here.
set reset_to_output 10.0
set_max_delay [expr {$reset_to_output + $reset_max + $output_max + $duty_loss}] \
    -from [get_ports RSTN] -to [all_outputs]
set_false_path -hold -from [get_ports RSTN] -to [all_outputs]

# Derate
set_timing_derate -early 0.95
set_timing_derate -late 1.05
