# gurnard-ram

gurnard-ram is a 256-bit (64 words of 4 bits) always-on SRAM macro on SKY130 for a sensor-node microcontroller. It keeps calibration and event state at a few picojoules per access and about a microamp in standby. The cell is a column-gated single-ended 7T cell. A word-line reaches the access gate of one cell per slice only, so an access moves one bit-line for each output bit, and every other bit-line stays parked at VPC, a 0.8 V pin from the chip's regulator. A '0' is read against a reference cell of half the read current on the idle half's data-line, with a StrongARM latch per slice. A SystemVerilog sequencer times each cycle.

The macro is built as transistors at this stage. gr_array is drawn in Magic and signed off on its own, but the macro rows below still run on the schematic array with estimated wire loads.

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
| gr_timer | spice/gr_timer.sp | Replica read path that fires SAE |
| gr_sense | spice/gr_sense.sp | Data-line precharge, StrongARM latch, SR latch and output driver |
| gr_wdrv | spice/gr_wdrv.sp | Tristate data-line write driver |
| gr_core | spice/gr_core.sp | The blocks above with estimated wire loads (spice/gr_wires.sp) and supply decoupling |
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

## Results

Every figure is from the schematic with estimated wire loads (spice/gr_wires.sp); nothing is drawn or extracted yet. The "CI run" is `bash .ci/run` on a clean clone. A "design run" is `signoff sim signoff/gurnard_ram.toml BENCH --corner CORNER` on the circuits of commit d331a5b, which this revision leaves unchanged. Rows that are not met stand in signoff/pending.

| Row | Limit | Figure | Corner | Source | Run |
|---|---|---|---|---|---|
| pattern | 0 bit errors | 0 | tt | schematic | design run |
| pattern | 0 bit errors | 0 | ff | schematic | design run |
| pattern | 0 bit errors | 128 (not met), every '1' reads back as 0 | ss, sf, fs | schematic | CI run |
| pattern_inverse | 0 bit errors | 0 | tt | schematic | design run |
| isolation | 50 mV | 35.3 mV, previous words read back | tt | schematic | design run |
| isolation | 50 mV | 24.1 mV, previous words read back | ff | schematic | design run |
| isolation | 50 mV | 87.6 mV (not met), 6 bits read 0 that were written 1 | ss | schematic | design run |
| isolation | 50 mV | 83.0 mV (not met), 6 bits read 0 that were written 1 | sf | schematic | design run |
| isolation | 50 mV | 94.9 mV (not met), 6 bits read 0 that were written 1 | fs | schematic | design run |
| access | 12 ns | 7.00 ns (CLK to WLE 1.00 ns, access gate to SAE 2.66 ns) | ss, -40 C | schematic | design run |
| access | 12 ns | 7.42 ns | ss, 85 C | schematic | design run |
| energy | 4 pJ | 4.06 pJ (not met), write of 1111 over 0000; reads 3.53 pJ (0000 after 1111) and 3.40 pJ (1111 after 0000) | tt | schematic | design run |
| standby | 2 uA | 0.100 uA, all 1 (0.099 uA all 0) | ff | schematic | design run |
| split | 60 mV | 124.5 mV, worst of 40 samples | ss, -40 C | schematic | design run |
| split | 60 mV | 144.9 mV, worst of 40 samples | ss, 85 C | schematic | design run |
| offset | 12 mV sigma | 10.4 mV over 40 samples | tt | schematic | CI run |
| offset, outside the row's corner | 12 mV sigma | 9.4, 9.6 and 10.6 mV, and 12.8 mV at ff (over the limit) | ss, sf, fs, ff | schematic | design runs |
| standby (stretch) | 0.5 uA | 0.100 uA | ff | schematic | design run |
| retention (stretch) | 0 flips at VDD 1.1 V | 0 | every corner | schematic | design run |
| model energy, logic, flow | see the specification | not built | | | |

The cell bench holds one cell with its gate devices and forces a storage node with a source for each margin, and pins both storage nodes for the leakage, so its figures size the devices but do not show that a free cell writes, holds or leaks as printed. The isolation runs at ss, sf and fs show that it does not: a '1' is not written when cold at those corners. The cell rows are all met at their corners (design runs at sf, fs, ss and ff, 40 samples each).

| Cell row | Limit | Worst figure | Where |
|---|---|---|---|
| cell_read, read level of a 0 below the I2 threshold | above 0 | 143.0 mV | sf, -40 C, VPC 0.84 V |
| cell_write, write level of a 1 above the assisted threshold | above 0 | 352.1 mV | fs, 85 C, VPC 0.84 V |
| cell_read1 | above 0 | 232.2 mV | sf, -40 C, VPC 0.76 V |
| cell_write0 | above 0 | 91.6 mV | sf, 85 C, VPC 0.76 V |
| cell_assist_hold, a stored 0 on the written column | above 0 | 142.2 mV | sf, 85 C, VPC 0.76 V |
| cell_read_sigma and cell_write_sigma, sigma/mean | 0.222 | 0.081 and 0.045 | sf and fs |
| cell_current, read current of a 0 | 3 uA | 18.2 uA | ss, 85 C |
| cell_leakage | 4 nA | 0.067 nA | ff |

The same bench run at ff, outside the corners of its rows, flips the stored 0 of the assist hold case in 38 of 160 points at 85 C and VPC 0.76 V. That case stands in signoff/pending.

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

The CI run of this revision's circuits on a clean clone, with an empty HOME on the development machine, took 4400 s, against the 30 minute aim. The pattern decks set that time. With the macro decks at reltol 1e-4 a pattern deck took 55 to 62 minutes a corner with the other cores busy, and in a second run, not finished when this was written, the tt decks were still running after 64 minutes, so the time-out of the pattern benches is 90 minutes. Every figure marked "CI run" in the results comes from that run, and the design runs at the same corners gave the same figures. That run ended SIGNOFF FAIL on one item alone: the pending list still held a row for the offset, and the offset row, whose 40 samples run at tt, was met. The row was then removed from signoff/pending. The second whole run, of that revision, had not finished when this was written.

## Design notes

- doc/design_review.rst: the review findings, their fixes and what covers them
- doc/write_assist.md: why the cell has a column write assist, and the write proven on free cells
- doc/reset_in_write.md: reset during a write
- doc/gr_array_layout.md: the drawn array
