# gurnard-ram

gurnard-ram is a 256-bit (64 words of 4 bits) always-on SRAM macro on SKY130 for a sensor-node microcontroller. It keeps calibration and event state at about 4 pJ an access and about a microamp in standby. The cell is a column-gated single-ended 7T cell. A word-line reaches the access gate of one cell per slice only, so an access moves one bit-line for each output bit, and every other bit-line stays parked at VPC, a 0.8 V pin from the chip's regulator. A '0' is read against a reference cell of half the read current on the idle half's data-line, with a StrongARM latch per slice. A SystemVerilog sequencer times each cycle.

The macro is built as transistors at this stage. gr_array is drawn in Magic, signed off on its own, and extracted, and the macro benches run on its extracted netlist. The schematic gr_array carries no wire load, so the array's rows, the split among them, are judged on the extracted netlist. The periphery is still schematic.

## Block diagram

```
 CLK RSTN CEN WEN A[5:0] D[3:0]
   |
 +------------------------------+
 | gr_seq (SystemVerilog,       |
 | sky130_fd_sc_hd)             |
 +------------------------------+
   RA[3:0] CA[1:0] WLE CSE RDEN WE DW[3:0] DLPRE
     |        |       |          |
 +---------+ +---------+ +--------+     +---------------+
 |gr_rowdec| |gr_coldec| |gr_timer|-SAE-| gr_sense x4   |-- Q[3:0]
 +---------+ +---------+ +--------+     +---------------+
  WL[15:0]   CSB/CS[3:0]                  |DLA[3:0] DLB[3:0]
     |       REFA REFB   +-----------+    |
     |          |        |gr_wassist |  +---------------+
     |          |        +-----------+  | gr_wdrv x4    |
     |          |     VCSL/VCSU[3:0]     +---------------+
 +----------------------------------------+   |
 | gr_array: 16 x 16 gr_cell, column      |---+
 | switches, BL hold to VPC, dummy        |
 | bit-lines, gr_ref reference cells      |
 +----------------------------------------+
```

| Block | File | Contents |
|---|---|---|
| gr_cell | spice/gr_cell.sp | The 7T cell: two inverters, the lvt access device, and the gate pass and grounding devices. I2's pull-up sits on the column supply VCS. |
| gr_ref | spice/gr_ref.sp | Reference cell, the read path of a stored '0' twice in series |
| gr_array | spice/gr_array.sp | 16 x 16 cells, bit-line holds, column switches, dummy bit-lines and reference cells (written by tools/gen_array.tcl) |
| gr_rowdec | spice/gr_rowdec.sp | Predecoders, WLE replica, row NANDs and word-line drivers |
| gr_coldec | spice/gr_coldec.sp | Column selects and their complements, reference enables, CSE replica, and in a write the wait that opens the selects only once the column supply is down, with early write selects for gr_wassist |
| gr_wassist | spice/gr_wassist.sp | Column supplies, one for each select group and half of the rows, pulsed to VPC on the written column's half (write assist) |
| gr_timer | spice/gr_timer.sp | Replica read path that fires SAE, started when any select falls |
| gr_sense | spice/gr_sense.sp | Data-line precharge, StrongARM latch, SR latch and output driver |
| gr_wdrv | spice/gr_wdrv.sp | Tristate data-line write driver |
| gr_core | spice/gr_core.sp | The blocks above with the wire loads outside the array (spice/gr_wires.sp) and supply decoupling |
| gr_seq | rtl/gr_seq.sv | Sequencer, synthesised to kit cells by `make synth` |
| gurnard_ram | spice/gurnard_ram.sp | Sequencer and core |
| gr_array layout | layout/gr_array.tcl | Magic script that draws gr_array (`make array-layout`, picture by `make array-picture`) |

## Pins

| Pin | Direction | Function |
|---|---|---|
| CLK | input | Clock, 10 MHz. A cycle starts on the rising edge, and the clock stops low. |
| RSTN | input | Asynchronous reset, active low. It closes an open access at once. |
| CEN | input | Chip enable, active low, sampled on the rising edge |
| WEN | input | Write enable, active low, sampled on the rising edge |
| A[5:0] | input | Word address. A[5:2] pick the row, A[1:0] the column in each slice. |
| D[3:0] | input | Write data |
| Q[3:0] | output | Read data, held until the next read |
| VDD | supply | 1.62 to 1.98 V, up before VPC |
| VPC | supply | 0.76 to 0.84 V, precharge and hold level of bit-lines and data-lines. It sources and sinks. |
| VSS | supply | Ground |

## Set-up

On a fresh machine of this kind (ngspice 45, Icarus Verilog, Yosys, Magic, Netgen, KLayout, the SKY130 kit under PDK_ROOT and `signoff`), two commands do the work. The first writes the checkerboard into all 64 words of the macro at tt and reads it back, with the extracted array and the kit-cell sequencer, and prints each word read back and the error count (the deck at tt took 31 minutes in the CI run of aa49f27, with eight runs sharing the cores):

```
make pattern
```

The second installs the Debian packages that the checks use and runs the whole test command of the project, `make check` (see below):

```
bash .ci/run
```

## Results

The "CI run of 4b8f759" is `bash .ci/run` on a clean clone of commit 4b8f759 with an empty HOME and shared/ beside it, with nothing else running on the machine. Its circuits are those of this revision: the lvt bit-line holds of gr_array and the pulse timer of gr_wassist with one pulse net for its columns, a 40 fF capacitor and a detector NMOS of L 2. It took 5696 s and ended SIGNOFF PASS on gr_array and on gurnard_ram, where all 41 spec rows and all four planted faults passed, and SIGNOFF OPEN on gr_bank (bank_energy, signoff/pending). Every ngspice log of its benches is free of warnings except three samples of the unchanged offset deck (offset_singular_op in signoff/pending). Rows marked "design run" are from `signoff sim` on the tree named beside them, without mismatch unless a sample count is given. The macro benches run the extracted gr_array (capacitance with coupling) and the schematic periphery with gear integration at the simulator's default tolerances and a 2 ns largest step. Rows that are not met stand in signoff/pending.

| Row | Limit | Figure | Corner | Source | Run |
|---|---|---|---|---|---|
| pattern | 0 bit errors | 0 at every corner | tt, ss, ff, sf, fs | extracted array | CI run of 4b8f759 |
| pattern_inverse | 0 bit errors | 0 | tt | extracted array | CI run of 4b8f759 |
| isolation | 50 mV | 4.48, 7.89, 7.82, 6.44 and 7.29 mV | tt, ss, ff, sf, fs | extracted array | CI run of 4b8f759 |
| isolation_errors | 0 bits | 0, including the eight words an address race would reach | every corner | extracted array | CI run of 4b8f759 |
| isolation_high_vpc, isolation_errors_high_vpc | 50 mV, 0 bits | 10.96 and 10.64 mV, 0 bits | ss and fs, 1.62 V, -40 C, VPC 0.84 V | extracted array | CI run of 4b8f759 |
| isolation_gate | 100 mV | 0.89 mV at most | ff | extracted array | CI run of 4b8f759 |
| assist_gate_lift | 200 mV | 0.10 mV at most | ff | extracted array | CI run of 4b8f759 |
| access | 12 ns | 7.16 ns (CLK to WLE 1.09 ns, access gate to SAE 2.83 ns) | ss, -40 C | extracted array | CI run of 4b8f759 |
| access | 12 ns | 7.61 ns | ss, 85 C | extracted array | CI run of 4b8f759 |
| energy | 4 pJ | 3.975 pJ, read of 0000 after 1111, the costliest access; write of 0000 over 1111 3.825 pJ, write of 1111 over 0000 3.765 pJ, read of 1111 after 0000 3.876 pJ. With reltol 1e-4 and a tenth of the step the read takes 3.980 pJ and the write of 0000 3.915 pJ, so the limit holds in the strict run too (doc/convergence.md) | tt | extracted array | CI run of 4b8f759; strict design run on its circuits |
| energy_errors | 0 bits | 0 | tt | extracted array | CI run of 4b8f759 |
| standby | 2 uA | 0.724 uA, all 1 (0.306 uA all 0) | ff | extracted array | CI run of 4b8f759 |
| split | 60 mV | 117.3 mV, worst of 80 samples (40 at each temperature; 142.1 mV at 85 C) | ss, -40 C | extracted array | CI run of 4b8f759 |
| split_skewed | 60 mV | 156.4 mV at worst, of four runs from 156.4 to 186.7 mV | fs, -40 C (sf and fs, -40 and 85 C) | extracted array | CI run of 4b8f759 |
| offset | 12 mV sigma | 8.15 mV over 40 samples, data-lines at the level of a read | tt | schematic | CI run of 4b8f759 |
| offset_ss | 12 mV sigma | 8.14 and 8.11 mV over 40 samples each | ss, -40 and 85 C | schematic | CI run of 4b8f759 |
| standby (stretch) | 0.5 uA | 0.724 uA (missed) | ff | extracted array | CI run of 4b8f759 |
| retention (stretch) | 0 flips at VDD 1.1 V | 0 at every corner | tt, ss, ff, sf, fs | extracted array | CI run of 4b8f759 |
| write, write_hold | Q - QB above 0 | written cells at full swing and every other cell of the column kept | every corner, -40 and 85 C | extracted array (write bench) | CI run of 4b8f759 |
| write_tt, write_hold_tt | Q - QB above 0 | the same | tt, 25 C | extracted array | CI run of 4b8f759 |
| write_high_vpc | Q - QB above 0 | written | ss and fs, -40 C, VPC 0.84 V | extracted array | CI run of 4b8f759 |
| write_slack | 5 ns | 7.35 ns at fs, 19.56 ns at ss, the written 1 flipped before the assist pulse ends | fs and ss, -40 C, VPC 0.84 V | extracted array | CI run of 4b8f759 |
| write_mismatch, write_hold_mismatch | Q - QB above 0 | none of 40 fails at fs or at ss, and every sample holds | fs and ss, -40 C, VPC 0.84 V | extracted array | CI run of 4b8f759 |
| write_mismatch_low_vpc, write_hold_mismatch_low_vpc | Q - QB above 0 | none of 40 fails | fs, -40 C, VPC 0.76 V | extracted array | CI run of 4b8f759 |
| write_hold_low_vpc | Q - QB above 0 | kept | ff, 85 C, VPC 0.76 V | extracted array | CI run of 4b8f759 |
| write_disturb | 200 mV | 108.0 mV at most | ff, 85 C | extracted array | CI run of 4b8f759 |
| reset_in_write | 0 bits | 0 | fs | extracted array | CI run of 4b8f759 |
| bank_errors (signoff/gr_bank.toml) | 0 bits | 0 | tt, ss -40 C | extracted arrays | CI run of 4b8f759 |
| bank_idle_enable | 100 mV | 0.78 mV at most | tt | extracted arrays | CI run of 4b8f759 |
| bank_energy | 4.4 pJ | 4.61 pJ (not met), first read of 1111, whose sense output latches start from the operating point (doc/energy.md); read of 0000 after 1111 4.45 pJ, write of 1111 over 0000 4.22 pJ, read of 1111 after 0000 3.97 pJ | tt | extracted arrays | CI run of 4b8f759 |
| bank_standby | 8 uA | 2.90 uA, every cell 1 | ff, 1.98 V, 85 C | extracted arrays | CI run of 4b8f759 |
| bitline_cap (signoff/gr_array.toml) | 21 fF | 18.64, 19.10 and 18.11 fF | tt, ss, ff | extracted | CI run of 4b8f759 |
| model_energy | 15 % | 10.72 % at worst, 4.39 to 10.72 % at the five corners | ss (every corner) | model against extracted array | CI run of 4b8f759 |
| model_access | 12 ns | 7.07 ns | ss | model from block benches | CI run of 4b8f759 |
| logic | 0 failures | 0 (scoreboard bench of the model and reset test) | | Icarus, RTL | CI run of 4b8f759 |
| flow_violations | 0 | 0 | | routed gr_seq | CI run of 4b8f759 |
| flow_slack_slow, flow_slack_fast | at least 0 ns | 0.687 and 0.288 ns, 5 % derate | ss 100 C 1.60 V and ff -40 C 1.95 V Liberty | routed gr_seq with its extracted parasitics | CI run of 4b8f759 |

model_energy compares the costliest access of the model with that of the transistors. At ss the transistors' costliest access is the write of 0000 over 1111 (3.190 pJ), which the model puts at 2.465 pJ, because it counts the restore after a write of 0000 with the data-line capacitance that a write of 1111 charges (doc/model.md). Its own costliest access there is the read of 1111 after 0000 at 2.848 pJ, 10.72 % below.

On the narrow cell `make convergence` reran each macro deck once with reltol 1e-4 and a tenth of its largest step, and every deck but the write bench held its figures (doc/convergence.md). `make crossings` runs the write, split and access benches at the crossed resistor and capacitor corners (doc/crossings.md).

### Energy by block

Each block's share of the three accesses of the energy bench at tt, from VDD and from VPC, before the energy work (commit a9e2e0e) and after it (commit 8c53080). Both are design runs of `make energy-shares` on the extracted array, and the bench figures beside them are those of the same runs. gr_wassist's drop device has since gone from 2 to 4 um, which moved the write of 1111 over 0000 from 3.907 to 3.931 pJ in the energy bench and left the reads unchanged (CI runs of aa49f27 and e507d0a); its block shares were not measured again. doc/energy.md gives every attempt between the two. The bench now also names the write of 0000 over 1111, which stood at 4.046 pJ and was the costliest access before the pulse timer of gr_wassist was rebuilt and its columns given one pulse net (attempts 9 and 10 of doc/energy.md, with their shares). The read of 0000 after 1111 is the costliest access again at the CI step control, at 3.975 pJ. With reltol 1e-4 and a tenth of the step the write of 0000 over 1111 takes 4.020 pJ and is the costliest, over the limit (doc/convergence.md).

| Block | Read of 0000, VDD, before (pJ) | after | Write, VDD, before (pJ) | after | Read of 1111, VDD, before (pJ) | after |
|---|---|---|---|---|---|---|
| gr_seq | 0.954 | 0.793 | 1.284 | 1.057 | 0.804 | 0.623 |
| gr_array | 0.001 | 0.003 | 0.135 | 0.094 | 0.235 | 0.191 |
| gr_rowdec | 0.361 | 0.285 | 0.347 | 0.273 | 0.374 | 0.300 |
| gr_coldec | 1.699 | 1.091 | 1.180 | 0.881 | 1.676 | 1.116 |
| gr_wassist | 0.003 | 0.023 | 1.701 | 1.040 | 0.017 | 0.034 |
| gr_timer | 0.340 | 0.256 | 0.022 | 0.021 | 0.339 | 0.253 |
| gr_sense, four slices | 1.020 | 1.000 | 0.028 | 0.032 | 1.120 | 1.116 |
| gr_wdrv, four slices | 0.036 | 0.036 | 0.588 | 0.499 | 0.036 | 0.036 |
| Bench, VDD | 4.413 | 3.486 | 5.285 | 3.895 | 4.600 | 3.664 |
| Bench, VPC (net) | 0.570 | 0.497 | 0.022 | 0.012 | 0.250 | 0.200 |
| VPC drawn by the sense slices | 0.524 | 0.456 | 0.004 | 0.004 | 0.212 | 0.176 |
| Bench, VDD and VPC | 4.983 | 3.982 | 5.307 | 3.907 | 4.850 | 3.864 |

The VPC shares do not add up to the bench figure, because the bench nets the charge that the column supplies and bit-lines return into VPC against what the sense slices draw. With a regulator that only sources and 100 pF on its pin, `make vpc-source-only` sees VPC rise to 0.955 V after the 64 writes of the pattern deck at tt (schematic array, design run), so VPC must be fed from a supply that sinks.

The write bench writes column 0 of the four slices through gr_core on the extracted array, every cell free and each written cell's 15 column neighbours holding the opposite value (doc/write_assist.md). The cell bench takes I2's thresholds with its input forced, and the read levels, the read current and the leakage from free cells in transient. It sizes the devices, and the write bench and the macro decks prove them. cell_write, cell_write_sigma, cell_write0 and cell_assist_hold are retired, because they judged states that the macro never presents. write_mismatch, write_high_vpc and write_mismatch_low_vpc take the place of the cell write rows, and write_hold_mismatch, write_hold_mismatch_low_vpc and write_hold_low_vpc that of cell_assist_hold.

The cell rows below come from the CI run of 4b8f759, on schematic cells, and match those of the CI runs of 55fde0c, aa49f27 and 5557edb.

| Cell row | Limit | Worst figure | Where |
|---|---|---|---|
| cell_read, free read level of a 0 below the I2 threshold | above 0 | 116.7 mV | sf, 85 C, VPC 0.84 V |
| cell_read1 | above 0 | 124.0 mV | fs, -40 C, VPC 0.76 V |
| cell_read_sigma, sigma/mean | 0.222 | 0.085 | sf, 85 C, VPC 0.84 V |
| ref_ratio, reference current over read current | 0.5 | 0.475 | fs, -40 C, VPC 0.84 V |
| cell_current, read current of a 0 | 3 uA | 20.5 uA | ss, 85 C |
| cell_leakage, free cell | 4 nA | 3.64 nA | ff |

## Sign-off and tests

The project needs `signoff`, the sign-off command installed on this machine kind, and only its verdict SIGNOFF PASS means signed off. Its last line is the verdict. SIGNOFF OPEN means every failing item stands in signoff/pending, which lists what is not met or not built yet with its reason. The tools are ngspice 45, Icarus Verilog, Yosys, Magic, Netgen, KLayout, Tcl 8.6 and the SKY130 kit under PDK_ROOT.

`bash .ci/run` installs the Debian packages it uses and runs the test command, `make check`. That regenerates the generated netlists and decks and compares them with the committed copies, builds the sequencer for d_cosim and in kit cells and the bank sequencer in kit cells, runs the Icarus benches (the sequencer's reset test, the scoreboard bench of the model and the bank sequencer's test), runs the tcltest suites of the measurements, prints signoff/pending, and runs `signoff run` on every configuration in signoff/. The sign-off's command benches run the model bench (doc/model.md), the scoreboard bench and the stock OpenROAD flow of the sequencer (doc/flow.md). `make flow` runs the flow alone, and `make convergence` and `make crossings` run outside CI.

The CI run of aa49f27 took 3953 s against the 60 minute limit and the 30 minute aim: 0.4 minutes to build and run the Icarus and tcltest suites, 7.1 minutes for gr_array and the bank signed off side by side, 56.4 minutes for the spec group of gurnard_ram and 2.4 minutes for its planted faults. Earlier runs on the narrow cell took over 120 minutes, mostly in operating points held by .ic. The decks now start each cell through a source that lets go in the first picosecond (doc/ci_time.md), and the bank deck solves its operating point instead of powering up from uic. The CI run of e507d0a, with the 4 um drop device and two strict convergence runs of ours beside it, took 4015 s. The CI run of 55fde0c took 5039 s with nothing beside it, of which 71.9 minutes were the spec group of gurnard_ram and 3.8 minutes its planted faults. Its pattern decks took 35 to 48 minutes each (sf the longest), and it runs the isolation deck twice more than before, for the rows at VPC 0.84 V (6 minutes each). The CI run of 4b8f759 took 5696 s with nothing beside it, of which 80.9 minutes were the spec group of gurnard_ram and 5.0 minutes its planted faults; its pattern decks took 38 to 58 minutes each (sf the longest). The hour stands in signoff/pending (pattern_time).

The decks run with gear at the default tolerances and no step guard (doc/ci_time.md). The table gives wall times from the CI run of aa49f27, with eight runs sharing the cores, and from the strict runs of `make convergence` on the narrow cell, which shared the machine with the CI run of e507d0a (doc/convergence.md).

| Bench | Corner | Wall time, CI settings | Wall time, reltol 1e-4 and a tenth of the step |
|---|---|---|---|
| pattern | tt, ss, ff, fs | 31, 34, 28 and 33 min (38, 43, 38 and 39 min in the CI run of 4b8f759) | 104 min at tt |
| pattern | sf | 43 min (58 min in the CI run of 4b8f759) | |
| pattern_inverse | tt | 32 min | 103 min |
| isolation | tt, ss, ff, sf, fs | 6.3, 6.6, 4.3, 6.4 and 5.4 min | |
| bank | tt, ss | 5.9 and 6.7 min, 8 GB each | |
| split, one sample | ss | 60 s on average | |
| write, one sample | every setting | 31 s on average | |
| offset, one sample | tt, ss | 11 s on average | |

## Design notes

- doc/design_review.rst: the review findings, their fixes and what covers them
- doc/write_assist.md: why the cell has a column write assist, and the write proven on free cells
- doc/gr_sense.md: the sense latch, its offset and the kick of its tail on the data-lines
- doc/timer_start.md: where the sense timer starts
- doc/isolation.md: what moves an unselected bit-line
- doc/pattern_tt.md: half-selected '0's lost at tt, and an address bit missed at ff, both by the solver
- doc/convergence.md: the macro decks at tolerances ten times tighter
- doc/energy.md: the access energy by block
- doc/pattern_fs.md: a write skipped by a solver step across the clock edge
- doc/datasheet.md: the datasheet, with its plots drawn by `make plots` (gnuplot, Debian package gnuplot-nox)
- doc/model.md: the real-number model, its equations and its block benches
- doc/bank.md: the 1 kbit bank of four cores
- doc/flow.md: the sequencer through the stock OpenROAD flow
- doc/ci_time.md: where the run time of the macro decks goes, and the step guard they no longer need
- doc/reset_in_write.md: reset during a write
- doc/gr_array_layout.md: the drawn array
- doc/crossings.md: block benches at the crossings of the ranges
- doc/sense_output_latch.md and doc/decoder_enable_guard.rst: earlier failures of the output latch and the decoder enables
