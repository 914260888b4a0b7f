# Real-number model

model/gurnard_ram_model.sv is a timed SystemVerilog model of gurnard_ram with the macro's own pins. It runs the sequencer's RTL (rtl/gr_seq.sv) unchanged and puts a 64-word array on its control bus. A read updates Q a fixed access time after the rising clock edge, if the access is still open then, and Q holds until the next read. A write lands when WE falls, and a write cut short by reset leaves its word unknown. model/gr_energy.sv counts the supply charge of every access from the lines and blocks that it swings. The model runs in Icarus, and its parameters come from block benches at the corner in question, so the same model serves every corner.

## Energy

Each access adds the terms below. VDD and VPC are the corner's supplies, and every C is an effective capacitance measured by the model bench.

| Access | Term | Charge |
|---|---|---|
| read | sequencer, word-line, selects and reference selects, timer, four sense slices | (C_seq,r + C_wl + C_sel,r + C_timer + 4 C_sense) VDD² |
| read | data-lines of a slice reading b, restored up to VPC after their dip and pulled back from above it | C_dl (VPC dip_b + VDD rise_b) |
| read | an output that rises, with its load | C_out VDD² |
| write | sequencer, word-line, selects, column supply drop and return, timer and slices | (C_seq,w + C_wl + C_sel,w + C_assist + C_timer,w + 4 C_sense,w) VDD² |
| write | a data-line driven from VPC up to VDD for a '1' | C_dl VDD (VDD - VPC) |
| write | a data-line pulled to ground for a '0' and restored up to VPC | C_dl VPC² |
| write | a cell that flips | C_cell VDD² |
| idle cycle | sequencer with CEN high | C_seq,idle VDD² |
| always | leakage of the macro | I_leak VDD t |

The sequencer, the sense slices, the timer and the assist keep most of their charge in flip-flops, latches and gate nodes that no line term describes, so they enter as effective capacitances.

## Parameters

`tclsh tools/model_bench.tcl` is the command of the bench `model` in signoff/gurnard_ram.toml. At each corner it writes and runs two block benches through the corner's $SIGNOFF_HEADER and $SIGNOFF_NETLIST.

- The sequencer bench runs the kit-cell gr_seq on its own supply through a read, a write, a cycle with CEN high and a second read. Its outputs drive the gate inputs of the core's blocks, whose own outputs are left open. It gives C_seq for each cycle kind and the delay from CLK to CSE.
- The core bench runs the blocks of gr_core, with the extracted array, each block on its own VDD and VPC sources, through the energy deck's read of 0000 after 1111, write of 1111 over 0000 and read of 1111 after 0000, driven on the control bus from sources through kit buffers. Each block's charge in the 100 ns of an access gives its capacitance, the write drivers give C_dl, the array gives C_cell, and the difference between the two reads gives C_out. The data-lines' dip below and rise above VPC in each read, and the delay from CSE to Q, come from the same run.

The access time is the sequencer's CLK to CSE plus the core's CSE to Q, for the slower of the two reads. The standby current is the core bench's current over its last 40 ns, long after the last access, so it is an estimate. The standby row itself comes from bench/standby.sp.

The bench then runs the model in Icarus on the energy deck's sequence (tb/gr_model_energy_tb.sv) and runs the energy deck itself at the same corner on the extracted array. It prints the model's energy of each named access beside the transistors', and the error of the model's costliest access, which the row model_energy holds within 15 %. Note that the row compares the costliest access of each, not access by access. The model counts the restore after a write of 0000 with the data-line capacitance that a write of 1111 charges from VDD, so it gives 3.404 pJ for the write of 0000 over 1111 against 4.046 pJ on the transistors (design run of ec06934 at tt), while its costliest access, the read of 1111 after 0000 at 3.77 pJ, is 6.8 % from the transistors' 4.046 pJ. The row model_access holds the model's access time at ss to the 12 ns at which Q must be valid.

## Tests

tests/model.test checks the measurements of meas/model.tcl on synthetic waveforms: the charge of each block in its window with the windows in either order, capacitances that double with the currents, the delay from an enable to the output and its failure when the output moves first, the data-line dip and rise, and failures on a missing block, a missing file and a window past the run. It also runs the model on round capacitances and checks each access's energy against the equations above, so a term counted twice or left out fails. tb/gr_model_tb.sv is the scoreboard bench of the model and its sequencer, counted by the row logic.

## Failures met

The first energy bench of the model counted the read of 1111 after 0000 as a read of 0000. In the RTL the enables and the clock-gated address registers change on the same clock edge, and the energy block read the stored word at the rising edge of RDEN, before the address register had taken the new address, so it saw the previous access's word. The model now takes the address and the stored word 1 ps after an enable rises, and tests/model.test checks each access's energy against the equations with round capacitances, where the miscounted read gave 0.6305 pJ against 0.6657 pJ.

The planted timer fault was first drawn with the capacitor 10 um square. At ss the reads of a '0' then failed outright, because the reference side had discharged as well by the time SAE fired, so the core bench gave no access time and the row had no figure. At 9 um square the access moves to 13.08 ns with every read right, and that is the planted fault. Once the timer was halved to a 3.5 um capacitor with an L 2.0 pull-down, the same ratio of area (6.3 um square) broke the reads of a '0' at ss again, in the transistor energy deck of the model bench. The planted fault is now the enable delay of gr_coldec, whose starved NMOS is drawn 19 um long in place of 2.25 um. It delays the selects, the timer and SAE together, so every read stays right, and at ss the model's access moves to 12.98 ns (design run).
