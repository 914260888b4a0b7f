# gurnard-ram

gurnard-ram is a 256-bit (64 words of 4 bits) always-on SRAM macro on SKY130 for a sensor-node microcontroller. It keeps calibration and event state at a few picojoules per access and about a microamp in standby. The cell is a column-gated single-ended 7T cell. A word-line reaches the access gate of one cell per slice only, so an access moves one bit-line for each output bit, and every other bit-line stays parked at VPC, a 0.8 V pin from the chip's regulator. A '0' is read against a reference cell of half the read current on the idle half's data-line, with a StrongARM latch per slice. A SystemVerilog sequencer times each cycle.

The macro is built as first-cut transistors at this stage. Nothing is drawn yet, and the figures below come from the schematic with estimated wire loads.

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
| gr_coldec | spice/gr_coldec.sp | Column selects and their complements, reference enables, CSE replica |
| gr_wassist | spice/gr_wassist.sp | Column supplies, dropped to VPC on the written column (write assist) |
| gr_timer | spice/gr_timer.sp | Replica read path that fires SAE |
| gr_sense | spice/gr_sense.sp | Data-line precharge, StrongARM latch, SR latch and output driver |
| gr_wdrv | spice/gr_wdrv.sp | Tristate data-line write driver |
| gr_core | spice/gr_core.sp | The blocks above with estimated wire loads (spice/gr_wires.sp) and supply decoupling |
| gr_seq | rtl/gr_seq.sv | Sequencer, synthesised to kit cells by `make synth` |
| gurnard_ram | spice/gurnard_ram.sp | Sequencer and core |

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

Every figure is from the schematic with estimated wire loads (spice/gr_wires.sp); nothing is drawn or extracted yet. "CI run" is the run of `bash .ci/run` on a clean clone of this revision; "design run" is `signoff sim signoff/gurnard_ram.toml BENCH` during design; "earlier revision" marks a design run made before the pulsed write assist and the hvt timer devices went in. Rows that are not met stand in signoff/pending.

| Row | Limit | Figure | Corner | Source | Run |
|---|---|---|---|---|---|
| pattern | 0 bit errors | 0 | tt | schematic | CI run |
| pattern_inverse | 0 bit errors | 0 | tt | schematic | CI run |
| pattern | 0 bit errors | not met: reads whose value differs from the last read fail | ss, sf, ff | schematic | CI run |
| access | 12 ns | 12.12 ns (not met) | ss, 85 C | schematic | CI run |
| access | 12 ns | no figure (read fails) | ss, -40 C | schematic | CI run |
| energy | 4 pJ | 4.07 pJ (not met), write of 1111 over 0000 | tt | schematic | CI run |
| isolation | 50 mV | 33.7 mV, previous words read back | tt | schematic | design run, earlier revision |
| standby | 2 uA | 0.50 uA (the 0.5 uA stretch limit met by a hair) | ff | schematic | design run (standby, ff) |
| split | 60 mV | 110.6 mV, worst of the first 7 of 40 samples | ss, -40 C | schematic | CI run, unfinished when written |
| offset | 12 mV sigma | 3.5 mV in one sample, no sigma yet | tt | schematic | design run, earlier revision |
| retention (stretch) | 0 flips at VDD 1.1 V | 0 | every corner | schematic | design run |
| cell read margin of a 0 | above 0, 4.5 sigma | 143 mV worst of 40, sigma/mean 0.081 | sf, fs, -40 and 85 C, both VPC ends | schematic | design run (cell) |
| cell write margin of a 1 | above 0, 4.5 sigma | 352 mV worst of 40, sigma/mean 0.045 | as above | schematic | design run (cell) |
| cell read current | 3 uA | 18.2 uA worst of 40 | ss, -40 and 85 C | schematic | design run (cell) |
| cell leakage | 4 nA | 0.067 nA worst of 40 | ff | schematic | design run (cell) |
| model energy, logic, flow | see the specification | not built | | | |


## Sign-off and tests

The project needs `signoff`, the sign-off command installed on this machine kind, and only its verdict SIGNOFF PASS means signed off. Its last line is the verdict. SIGNOFF OPEN means every failing item stands in signoff/pending, which lists what is not met or not built yet with its reason. The tools are ngspice 45, Icarus Verilog, Yosys, Tcl 8.6 and the SKY130 kit under PDK_ROOT.

On a fresh machine, set up and run everything with:

```
bash .ci/run
```

which installs the Debian packages it uses and then runs the test command:

```
make check
```

`make check` regenerates the generated netlists and decks and compares them with the committed copies, builds the sequencer for d_cosim and in kit cells, runs the Icarus reset test and the tcltest suites of the measurements, prints signoff/pending, and runs `signoff run` on every configuration in signoff/.

The CI wall time of a whole run was not measured in this session: the run started on a clean clone had not finished when the session stopped. Its pattern decks took about 46 minutes each with all eight cores busy, and the 40-sample split and offset runs follow them, so a whole run is expected to take well over the 30 minute aim.

## Design notes

- doc/design_review.rst: the review findings, their fixes and what covers them
- doc/write_assist.md: why the cell has a column write assist
