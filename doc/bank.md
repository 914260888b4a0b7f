# The 1 kbit bank

gr_bank holds four gr_core arrays behind one sequencer, gr_bank_seq, and takes the pins of gurnard_ram with two more address bits. A[7:6] choose the array and A[5:0] the word in it, as in the macro. Only the chosen array sees an access: its WLE, CSE, RDEN or WE rise and its DLPRE falls, while the other three keep their enables low, their data-lines precharged and their address and data registers still. Q shows the array that was read last and holds through writes and idle cycles, as the macro's does.

## Sequencer

gr_bank_seq contains one unchanged gr_seq for each array. Array k's gr_seq gets CEN when A[7:6] equals k and a high CEN otherwise, so it opens an access only when its array is addressed. Everything else about an access (the toggle and follow flops, the XOR enables, the clock-gated address and data registers, the reset) is gr_seq's own, and the reset test of gr_seq still covers it.

We chose this over one gr_seq with its enables ANDed with a registered A[7:6]. Such a select register loads on the clock-gated register clock, at the same rising edge that opens the access, and it settles later than the enables do, because its clock passes the clock gate first. For a moment the previously accessed array then sees the new access open, and its WLE or WE pulses. At the falling edge nothing of the kind happens, because the select register does not move while the enables close, so only the opening is at risk. With a chip enable per array there is no gate after the enables at all, and an idle array's toggle pair does not move. The price is three more sets of enable flops and registers, which cost clock energy every cycle and leakage in standby (see the results).

The read select is a copy of A[7:6] behind its own clock gate, which opens on reads only (CEN low, WEN high). It drives a 4:1 multiplexer from the four cores' Q onto the bank's Q. Reset sets it to array 0, so Q is defined from reset on. A core's Q changes only when that core is read, so a write to any array, an idle cycle or a read select that stays put all leave Q as it was.

| Register | Clock | Loads | Reset |
|---|---|---|---|
| Enable toggles of array k (read, write), in gr_seq | CLK rising | when CEN is low and A[7:6] = k | cleared |
| Enable follows of array k, in gr_seq | CLK falling | every cycle | cleared |
| Address and data of array k, in gr_seq | CLK through array k's clock gate | when CEN is low and A[7:6] = k, and on every clock while RSTN is low | none |
| Read select | CLK through the read clock gate | on reads (CEN low, WEN high) | array 0 |

The sequencer is synthesised to sky130_fd_sc_hd by tools/synth_seq.tcl with gr_bank_seq as its top (`make bank-synth`, 178 cells: 58 flops, 5 clock gates, 4 multiplexers and 64 output buffers), and tools/json_to_spice.tcl turns it into build/gr_bank_seq_syn.sp. In that netlist each array's WLE, CSE, RDEN, WE and DLPRE depend only on RSTN and on that array's own toggle and follow flops.

## Ports

| Pin | Direction | Function |
|---|---|---|
| CLK | input | Clock, as gurnard_ram |
| RSTN | input | Asynchronous reset, active low. It closes an open access at once and points Q at array 0 |
| CEN | input | Chip enable, active low, sampled on the rising edge |
| WEN | input | Write enable, active low, sampled on the rising edge |
| A[7:0] | input | Word address. A[7:6] pick the array, A[5:0] the word in it as in gurnard_ram |
| D[3:0] | input | Write data |
| Q[3:0] | output | Read data of the last read, held until the next read |
| VDD, VPC, VSS | supply | As gurnard_ram, shared by the four cores and the sequencer |

gr_bank_seq's buses carry array k in bits 4k to 4k+3 of RA, DW and CQ (the cores' Q), in bits 2k and 2k+1 of CA, and in bit k of WLE, CSE, RDEN, WE and DLPRE. spice/gr_bank.sp, written by tools/gen_bank.tcl, names the nets of each array after it, for example C2_RA0 to C2_RA3, C2_WLE and C2_Q0 for array 2.

## Verification

tb/gr_bank_seq_tb.sv drives random reads, writes and idle cycles over all 256 addresses after an unknown start, lands a reset inside an open access and checks, after every clock edge, each array's enables, its address and data registers, and Q against the core output that the read select should pick. Each core's Q takes a new random value after every edge, so a read select that loaded on a write would show at once. The bench also counts every edge of every enable: the accessed array's enables must rise and fall exactly once a cycle, and an idle array's must not move at all. `make test-rtl` runs it on the RTL and on the synthesised netlist with the kit's functional models. The RTL has no delays, so a race between two registers cannot show there. The kit's models give every flop and latch a unit of delay, so in the netlist run a register behind a clock gate settles after the toggle flops, as in silicon. We tried the bench on a scratch sequencer outside the project that ANDs one gr_seq's enables with a registered A[7:6]. In its RTL run no idle array's enable moved, and in its netlist run they pulsed 185 times in the 400 cycles.

bench/bank.sp runs the bank with the extracted array in six cycles:

| Cycle | Access | Checks |
|---|---|---|
| 1 | reset | |
| 2 | read of word 0 of array 1 (1111) | Q = 1111 |
| 3 | write of 1111 over 0000 into word 63 of array 2, every address pin and WEN toggling | Q holds 1111, energy write1_over0 |
| 4 | CEN high with a write of 0000 to the same word presented | Q holds 1111 |
| 5 | read of word 63 of array 3 (0000) after 1111, every address bit of that array toggling | Q = 0000, energy read0_after1 |
| 6 | read-back of word 63 of array 2 | Q = 1111, energy read1_after0 |

Every other cell holds 0, as in bench/energy.sp, so the other cells of the written column hold 0 and the write is the costliest access, and array 0 is never accessed. After reset each array's address register holds 0, so word 63 toggles all six of its bits. The read of array 3 also shows that the write to the same word of array 2 did not reach it. The read-back has no address toggle in its own array, so it is not the costliest read of a 1. meas/bank.tcl prints the energy of each access from VDD and VPC as meas/energy.tcl takes it, the highest of them (e_max_pj), the bits read wrong, and the highest level that WLE, RDEN or WE of any array reaches outside its own access cycles (idle_enable_mv).

The deck solves an operating point with each Q started through start_values (tools/stimulus.tcl), a source that pulls Q to its value and lets go in the first picosecond, and the first access comes 200 ns later. It first ran from an operating point with Q alone held by .ic, which does not fit a bank. At every Newton iteration of the operating point ngspice clears the matrix row of each held node by looking up every node of the circuit in it, so an iteration costs about the number of held nodes times the number of nodes. With 1024 held nodes the Newton solve ran for 26 minutes without converging, went on to gmin stepping and hit the 30-minute time-out (run at tt, outside CI). The deck then started from uic with Q and QB both set by .ic, and powered up inside the run. That start left part of the power-up in the first read, whose energy at tt was 4.642 pJ against 4.498 pJ from the operating point (CI run of aa49f27). With start_values the operating point took 127 iterations and the whole run 5.9 minutes at tt in that CI run.

bench/bank_standby.sp holds one bank with every cell at 1 with the clock stopped, from the cell values with uic as bench/standby.sp does, and `meas/bank.tcl standby` reads the current from VDD and VPC over its last 500 ns. A cell holding 1 leaks about three times as much as one holding 0 in the macro's standby bench (0.658 against 0.229 uA), so the all-0 bank of that deck is left out. One bank takes about 8 GB of memory in ngspice, and a second one in the same deck would not fit beside the other decks of a CI run. The current over each 250 ns from 0.6 to 2.1 us changes by less than 0.3 %.

## Results

All figures come from `signoff sim` on a configuration that includes signoff/gurnard_ram.toml and adds the bank's benches and rows, with the extracted gr_array, the other core blocks as schematics and the sequencer as kit-cell transistors. They were run on the working tree of commit 0a84434 with the bank added, outside CI.

| Figure | tt, 1.8 V, 25 C | ss, 1.62 V, -40 C | ff, 1.98 V, 85 C |
|---|---|---|---|
| Bits read wrong | 0 | 0 | 0 |
| Read of 1111, first access of array 1 (pJ) | 5.47 | 4.26 | 7.73 |
| Write of 1111 over 0000 (pJ) | 5.73 | 4.29 | 8.92 |
| Read of 0000 after 1111 (pJ) | 5.32 | 4.19 | 7.51 |
| Read-back of 1111 after 0000 (pJ) | 5.24 | 4.07 | 7.39 |
| Costliest access (pJ) | 5.73 | 4.29 | 8.92 |
| Highest idle array enable (mV) | 1.7 | 0.8 | 2.6 |
| Standby, every cell at 1 (uA) | | | 2.63 |

The costliest bank access is the write, as in the macro, and it costs 0.42 pJ more than the macro's own write (5.31 pJ in its energy deck at tt on the extracted array). The reads cost 0.33 to 0.39 pJ more than the macro's. An idle cycle of the bank (CEN high) draws 0.38 pJ at tt, which is mostly the clock of the four sequencers, so the difference is the three extra sequencers and the read select, and an idle array draws no access energy. The idle arrays' enables stay within 2 mV of ground. The standby current is four times the macro's 0.658 uA with every cell at 1, since the bank is four macros' worth of cells, periphery and sequencers.

| Run | CPU time (s) | Memory (GB) |
|---|---|---|
| bench/bank.sp at tt | 458 | 7.8 |
| bench/bank.sp at ss, -40 C | 457 | 7.8 |
| bench/bank_standby.sp at ff, 1.98 V, 85 C | 104 | 7.8 |

The CPU times are the user time of `signoff sim ... -j 1` on one core, ngspice included. Memory is the largest resident size of the ngspice process. The access deck at ff, 1.98 V, 85 C took 411 s and is not a CI run, because no bank row is set at that corner.

## Sign-off

The bank has a configuration of its own, signoff/gr_bank.toml, which `make check` runs on two cores after the macro's, because one run takes 7.8 GB and three of them beside the macro's decks would not fit in the machine's memory.

| Row | Limit | Corners | Reason |
|---|---|---|---|
| bank_errors | 0 bits | tt, ss -40 C | the bank adds logic around unchanged cores |
| bank_idle_enable | 100 mV | tt, ss -40 C | an idle array's enables must keep its gates off, the bound of isolation_gate |
| bank_energy | 4.4 pJ | tt | the specification's 4 pJ with 10 % for the three more sequencers and the multiplexer; missed at 5.73 pJ on the first layout and at 4.64 pJ on the present one (design run), and listed in signoff/pending |
| bank_standby | 8 uA | ff, 1.98 V, 85 C | four macros' worth of leaking devices |

## Not modelled

The routes from the sequencer to the four cores and the return of the cores' Q are not loaded, as the route from gr_seq to gr_core is not in spice/gurnard_ram.sp. With the four cores around a central sequencer each route is of the order of 100 um, or about 15 fF. An access charges four such enable nets and toggles up to ten address and data nets and four outputs, so the routes would add a few tenths of a pJ to the costliest access. The read access time of the bank is not measured. The multiplexer and its buffer add about two gate delays to the macro's path. Neither deck has been run at tightened tolerances.
