# gurnard-ram

gurnard-ram is a 256-bit (64 words of 4 bits) always-on SRAM macro on SKY130 for a sensor-node microcontroller. It keeps calibration and event state at a few picojoules per access and about a microamp in standby. The cell is a column-gated single-ended 7T cell. A word-line reaches the access gate of one cell per slice only, so an access moves one bit-line for each output bit, and every other bit-line stays parked at VPC, a 0.8 V pin from the chip's regulator. A '0' is read against a reference cell of half the read current on the idle half's data-line, with a StrongARM latch per slice. A SystemVerilog sequencer times each cycle.

The macro is built as transistors at this stage. gr_array is drawn in Magic, signed off on its own, and extracted, and the macro benches run on its extracted netlist. The periphery is still schematic.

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
     |          |          VCS[3:0]     +---------------+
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
| gr_wassist | spice/gr_wassist.sp | Column supplies, pulsed to VPC on the written column (write assist) |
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

On a fresh machine of this kind (ngspice 45, Icarus Verilog, Yosys, Magic, Netgen, KLayout, the SKY130 kit under PDK_ROOT and `signoff`), two commands do the work. The first writes the checkerboard into all 64 words of the macro at tt and reads it back, with the extracted array and the kit-cell sequencer, and prints each word read back and the error count (about 45 minutes on one core):

```
make pattern
```

The second installs the Debian packages that the checks use and runs the whole test command of the project, `make check` (see below):

```
bash .ci/run
```

## Results

The "CI run" is `bash .ci/run` on a clean clone of commit e4d27de, which holds the circuits of this revision, with an empty HOME. Its macro benches run the extracted gr_array (capacitance with coupling) and schematic periphery at the simulator's default tolerances. A "design run" is `signoff sim signoff/gurnard_ram.toml BENCH --corner CORNER --samples 0` on the working tree named beside it. Rows that are not met stand in signoff/pending.

| Row | Limit | Figure | Corner | Source | Run |
|---|---|---|---|---|---|
| pattern | 0 bit errors | 0 | ss, ff, sf, fs | extracted array | CI run |
| pattern | 0 bit errors | 12 (not met): words 7, 15 and 23 lost their '0' during a later write of column 3 (doc/pattern_tt.md) | tt | extracted array | CI run |
| pattern_inverse | 0 bit errors | 24 (not met), the same failure | tt | extracted array | CI run |
| isolation | 50 mV | 7.77, 22.45, 9.73, 25.05 and 30.78 mV, no read error | tt, ss, ff, sf, fs | extracted array | CI run |
| access | 12 ns | 8.81 ns (CLK to WLE 1.20 ns, access gate to SAE 3.28 ns) | ss, -40 C | extracted array | CI run |
| access | 12 ns | 9.11 ns | ss, 85 C | extracted array | CI run |
| energy | 4 pJ | 5.55 pJ (not met), write of 1111 over 0000; reads 4.95 pJ (0000 after 1111) and 4.82 pJ (1111 after 0000) | tt | extracted array | CI run |
| standby | 2 uA | 0.670 uA, all 1 (0.244 uA all 0) | ff | extracted array | CI run |
| split | 60 mV | 157.2 mV, worst of 40 samples | ss, -40 C | extracted array | CI run |
| split | 60 mV | 152.6 mV, worst of 40 samples | ss, 85 C | extracted array | CI run |
| split_skewed | 60 mV | 250.5 and 207.3 mV at sf, 164.7 mV at fs, 85 C | sf and fs, -40 and 85 C | extracted array | CI run |
| offset | 12 mV sigma | 11.2 mV over 40 samples, data-lines driven by cell-sized currents | tt | schematic | CI run |
| offset, outside the row's corner | 12 mV sigma | 10.0 mV over 40 samples | ff | schematic | design run of commit 3485bb5 |
| standby (stretch) | 0.5 uA | 0.670 uA (missed) | ff | extracted array | CI run |
| retention (stretch) | 0 flips at VDD 1.1 V | 0 | every corner | extracted array | CI run |
| write, write_hold | Q - QB above 0 | written cells at full swing and every other cell of the column kept | every corner, -40 and 85 C | schematic cells (write bench) | CI run |
| write_mismatch, write_hold_mismatch | Q - QB above 0 | none of 40 samples fails | fs and ss, -40 C | schematic cells | CI run |
| write_hold_low_vpc | Q - QB above 0 | kept | ff, 85 C, VPC 0.76 V | schematic cells | CI run |
| write_disturb | 200 mV | 71.6 mV at most | every corner, -40 and 85 C | schematic cells | CI run |
| reset_in_write | 0 bits | 0 | fs | extracted array | CI run |
| bitline_cap (signoff/gr_array.toml) | 21 fF | 19.22, 19.40 and 18.59 fF | tt, ss, ff | extracted | CI run |
| model energy, logic, flow | see the specification | not built | | | |

### Energy by block

Each block's share of the costliest accesses at tt, from copies of the energy deck in which every block and the sequencer take VDD, and VPC where they use it, through a zero-volt source of their own (design runs outside CI, doc/energy.md). The first two columns are on commit d5cf3a6 with the estimated wire loads, whose bench figure was 4.31 pJ for the write. The last two are on the schematic array with the wire loads extracted from the drawn array in gr_wires, where the copy with VPC split as well did not finish, so they hold VDD only.

| Block | Write, VDD (pJ), estimated loads | Write, VPC (pJ), estimated loads | Write, VDD (pJ), extracted loads | Read of 0000 after 1111, VDD (pJ), extracted loads |
|---|---|---|---|---|
| gr_seq | 1.24 | | 1.29 | 0.94 |
| gr_rowdec | 0.24 | | 0.34 | 0.35 |
| gr_coldec | 0.68 | | 1.20 | 1.73 |
| gr_wassist | 1.55 | 0.11 | 1.63 | 0.00 |
| gr_array | 0.11 | 0.03 | 0.11 | 0.00 |
| gr_timer | 0.00 | | 0.02 | 0.35 |
| gr_sense, four slices | 0.03 | 0.48 | 0.03 | 0.94 |
| gr_wdrv, four slices | 0.45 | | 0.59 | 0.04 |
| Bench figure | 4.30 | 0.01 | 5.22 | 4.35 |

The VPC column does not add up to the bench figure, because the bench nets the charge that the column supplies and bit-lines return into VPC against what the sense slices draw. With a regulator that only sources and 100 pF on its pin, `make vpc-source-only` sees VPC rise to 0.955 V after the 64 writes of the pattern deck at tt (schematic array, design run), so VPC must be fed from a supply that sinks.

The write bench writes column 0 of the four slices with free cells, each with its 15 neighbours holding the opposite value, through the decoders, the write drivers and gr_wassist (doc/write_assist.md). The cell bench takes I2's thresholds with its input forced and every other level from free cells in transient after the state is set. It sizes the devices, and the write bench and the macro decks prove them.

The cell rows below come from the same CI run of e4d27de, on schematic cells.

| Cell row | Limit | Worst figure | Where |
|---|---|---|---|
| cell_read, free read level of a 0 below the I2 threshold | above 0 | 117.8 mV | sf, 85 C, VPC 0.84 V |
| cell_write, free write level of a 1 above the assisted threshold | above 0 | 1132 mV (written) | fs, 85 C, VPC 0.84 V |
| cell_read1 | above 0 | 124.3 mV | fs, -40 C, VPC 0.76 V |
| cell_write0 | above 0 | 167.0 mV | sf, -40 C, VPC 0.76 V |
| cell_assist_hold, a stored 0 on the written column | above 0 | 177.5 mV | sf, -40 C, VPC 0.76 V |
| cell_read_sigma and cell_write_sigma, sigma/mean | 0.222 | 0.084 and 0.0076 | sf and fs |
| cell_current, read current of a 0 | 3 uA | 20.5 uA | ss, 85 C |
| cell_leakage, free cell | 4 nA | 3.54 nA | ff |

## Sign-off and tests

The project needs `signoff`, the sign-off command installed on this machine kind, and only its verdict SIGNOFF PASS means signed off. Its last line is the verdict. SIGNOFF OPEN means every failing item stands in signoff/pending, which lists what is not met or not built yet with its reason. The tools are ngspice 45, Icarus Verilog, Yosys, Magic, Netgen, KLayout, Tcl 8.6 and the SKY130 kit under PDK_ROOT.

On a fresh machine, set up and run everything with:

```
bash .ci/run
```

which installs the Debian packages it uses and then runs the test command:

```
make check
```

`make check` regenerates the generated netlists and decks and compares them with the committed copies, builds the sequencer for d_cosim and in kit cells, runs the Icarus reset test and the tcltest suites of the measurements, prints signoff/pending, and runs `signoff run` on every configuration in signoff/.

The CI run of commit e4d27de on a clean clone, with an empty HOME and up to four design runs sharing the cores in its first hour, took 5301 s, against the 60 minute limit and the 30 minute aim. The pattern decks set that time. It ended SIGNOFF FAIL on two rows alone, pattern and pattern_inverse at tt, which then went into signoff/pending, so the later commit changes only documents and the pending list. Every figure marked "CI run" above comes from that run.

The macro decks run at the simulator's default tolerances with a step guard over the sense of every read, and the pattern decks run the sequencer as kit-cell transistors with a 10 ns largest step (doc/ci_time.md). In the first table a run had its core to itself, with five to seven other runs on the machine, so its wall time is within 2% of its CPU time; it comes from `signoff sim signoff/gurnard_ram.toml BENCH --corner C --samples 0 -j 1` on the schematic array of the working tree before the extracted array went in. The reltol 1e-4 column is the old pattern deck through d_cosim on the circuits of commit d5cf3a6, and for the other benches the netlist of the run beside it with `.options reltol=1e-4` added.

| Bench | Corner | reltol 1e-4 | Default tolerances |
|---|---|---|---|
| pattern | tt | 3799 s | 1178 s |
| pattern | ss | not run | 1335 s |
| isolation | tt | not run | 201 s |
| isolation | ss | 345 s | 206 s |
| access | ss, -40 and 85 C | 215 s at 85 C | 353 s for both |
| energy | tt | 191 s | 110 s |
| energy | ss | not run | 117 s |
| split | ss, -40 and 85 C | 93 s at 85 C | 163 s for both |
| reset | fs | 246 s | 168 s |

The logs of the decks that run the kit-cell sequencer carry two warnings, "redefinition of .subckt sky130_fd_sc_hd__buf_2" and the same for dfxtp_1, because build/gr_seq_syn.sp includes the kit's whole cell library beside the copies of those two cells that each run brings. The definitions are equal, and the item stands in signoff/pending. The other logs of the CI run of e4d27de (split, offset, write, cell, reset, retention) hold no warning.

On the extracted array with the step guard, in the CI run of e4d27de with eight runs sharing the cores, a pattern deck took 46 to 67 minutes of wall time (46.5 at tt and ff, 48.2 at fs, 51.2 at ss, 66.8 at sf, 45.7 for pattern_inverse). One access run at ss, 85 C on the extracted array took 218 s of CPU with the guard (design run, outside CI).

## Design notes

- doc/design_review.rst: the review findings, their fixes and what covers them
- doc/write_assist.md: why the cell has a column write assist, and the write proven on free cells
- doc/gr_sense.md: the sense latch, its offset and the kick of its tail on the data-lines
- doc/timer_start.md: where the sense timer starts
- doc/isolation.md: what moves an unselected bit-line
- doc/pattern_tt.md: half-selected '0's lost at tt on the extracted array
- doc/energy.md: the access energy by block
- doc/ci_time.md: the run time of the macro decks and the step guard over the sense
- doc/reset_in_write.md: reset during a write
- doc/gr_array_layout.md: the drawn array
- doc/crossings.md: block benches at the crossings of the ranges
- doc/sense_output_latch.md and doc/decoder_enable_guard.rst: earlier failures of the output latch and the decoder enables
