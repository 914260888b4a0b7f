# Crossings of the ranges

The locked corners put the slow process at 1.62 V and -40 C and the fast process at 1.98 V and 85 C, and they tie the kit's resistor and capacitor corner to the process (ss with high, ff with low). Three timers in the macro are MIM capacitors discharged by NMOS devices: the assist pulse in gr_wassist (about 40 fF), the write wait in gr_coldec (about 32 fF) and the sense delay in gr_timer (about 25 fF). The kit's low capacitor corner takes about 11 % off the MIM capacitance per area, so at slow transistors it shortens the pulse, the wait and the sense delay while the cell is as slow as ever. The locked corners never run that case, and `signoff sim` has no switch that crosses the two corners.

bench/crossings.toml includes the project's configuration and adds the two crossed corners. It lives outside signoff/, so CI does not run it.

| Corner | Process | VDD | Temperature | Resistors and capacitors | VPC | Reason for VPC |
|---|---|---|---|---|---|---|
| ss_lowrc | ss | 1.62 V | -40 C | low | 0.84 V | The written '1' has to pull QB down through the column supply drawn towards VPC, which is hardest at the upper end |
| ff_highrc_lowv | ff | 1.62 V | 85 C | high | 0.76 V | The half-selected '0's of the written column hold with QB at VPC through the longest pulse, and I1's pull-up has the most gate drive at the lower end |

Every bench runs at both VPC ends anyway, because each run takes one to six minutes.

## Running it

`make crossings` builds the sequencer netlist and the array GDS and then runs `tclsh tools/crossings.tcl 2`. The script runs the write, split and access benches at both corners and both VPC ends, two at a time, each as

    signoff sim bench/crossings.toml BENCH --corner C --samples 0 -j 1 --at temp=T --at vpc=V --out build/crossings/BENCH_C_vpcV

The temperature is pinned to the corner's own, because the rows of these benches sweep -40 and 85 C and would otherwise run the crossed corner at both. `--samples 0` leaves out the rows with mismatch, so every figure here is nominal. The script prints each run's figures and CPU time. It fails when a run exits non-zero, when signoff reports a row of the bench as missed, or when a figure is missing from the output. Beside each run folder it keeps the output (.log), the CPU time (.time) and the working tree the run started from (.identity: the commit and the git blob of every changed source file and of the two built netlists).

The write bench runs gr_core with the extracted gr_array and every cell free. The split and access decks also run the extracted gr_array, with the periphery as schematics.

## Results

Every figure below comes from one run of `make crossings CROSSINGS_JOBS=2` on commit 43c031f, whose circuits are those of this revision (lvt drop device in gr_wassist, widened cross-coupled PMOS in gr_sense, every deck on gear). No row failed. The one failure seen on an earlier tree, the written '1' lost at ss_lowrc with VPC at 0.84 V, came before the drop NMOS of gr_wassist was made lvt, and is described below.

### Write

Times are from the clock edge. The slack is the time from the flip of the slowest written cell to the end of its assist pulse. The limits are the project's write rows (Q - QB above 0 for written and kept cells) and write_disturb (swing of Q at most 200 mV).

| Corner | VPC | Write '1' / '0' (mV) | Others kept (mV) | Largest swing of Q (mV) | Select opens | Pulse ends | Slack '1' / '0' | CPU |
|---|---|---|---|---|---|---|---|---|
| ss_lowrc | 0.76 V | 1620 / 1620 | 1620 | 43.9 | 8.54 ns | 24.1 ns | 13.3 / 27.4 ns | 57 s |
| ss_lowrc | 0.84 V | 1620 / 1620 | 1620 | 35.3 | 8.49 ns | 24.3 ns | 3.4 / 39.1 ns | 83 s |
| ff_highrc_lowv | 0.76 V | 1620 / 1619.8 | 1619.8 | 69.2 | 7.57 ns | 27.0 ns | 18.2 / 41.6 ns | 50 s |
| ff_highrc_lowv | 0.84 V | 1620 / 1619.8 | 1619.8 | 51.3 | 7.65 ns | 27.0 ns | 17.9 / 42.0 ns | 103 s |

At the locked ss corner (high resistors and capacitors), VPC 0.84 V, the select opens at 10.5 ns, the pulse ends at 29.6 ns and the '1' keeps 13.0 ns of slack (`signoff sim bench/crossings.toml write --corner ss --at temp=-40 --at vpc=0.84 --samples 0`, a design run on the same circuits with an earlier copy of the write deck). The low capacitor corner opens the select 2 ns earlier and ends the pulse 5.3 ns earlier, so the '1' at VPC 0.84 V keeps 3.4 ns. That is the smallest slack of any case here.

### Split and access

The split limit is the specification's 60 mV (there with 40 mismatch runs), and the access limit its 12 ns at the slow corner, applied here at both. Figures are nominal.

| Corner | VPC | Split (mV) | Reading '0' / '1' (mV) | Access (ns) | CLK to WLE (ns) | Access gate to SAE (ns) | CPU, split and access |
|---|---|---|---|---|---|---|---|
| ss_lowrc | 0.76 V | 254.7 | 254.7 / 288.9 | 7.757 | 1.077 | 2.687 | 104 s, 211 s |
| ss_lowrc | 0.84 V | 272.5 | 301.6 / 272.5 | 7.767 | 1.077 | 2.639 | 76 s, 252 s |
| ff_highrc_lowv | 0.76 V | 171.2 | 171.2 / 427.5 | 5.697 | 0.609 | 2.414 | 78 s, 104 s |
| ff_highrc_lowv | 0.84 V | 189.3 | 189.3 / 408.5 | 5.701 | 0.609 | 2.409 | 75 s, 208 s |

At the locked ss corner, -40 C, the CI run of 43c031f gives 8.37 ns of access with 3.32 ns from the access gate to SAE, so the low capacitor corner brings SAE about 0.64 ns earlier.

### Isolation

The isolation deck is not one of the benches of `make crossings`. It ran at both crossed corners and both VPC ends as `signoff sim bench/crossings.toml isolation --corner C --at temp=T --at vpc=V --samples 0 -j 1`, design runs on commit 46d5a30 (lvt bit-line hold), on the extracted array with the periphery as schematics. The limits are the specification's 50 mV and the project's rows on the errors and the access gates. Every word read back right, and every ngspice log is free of warnings.

| Corner | VPC | Excursion of an unselected bit-line (mV) | Largest grounded access gate (mV) | Largest gate of the accessed column (mV) |
|---|---|---|---|---|
| ss_lowrc | 0.76 V | 7.89 | 0.26 | 0.07 |
| ss_lowrc | 0.84 V | 11.38 | 0.26 | 0.07 |
| ff_highrc_lowv | 0.76 V | 3.31 | 0.82 | 0.07 |
| ff_highrc_lowv | 0.84 V | 3.69 | 0.82 | 0.07 |

## The shorter assist pulse

With the pulse timer of attempt 12 of doc/energy.md (40 fF, detector NMOS L 2), the write bench was run again at both crossed corners and both VPC ends, with the temperature pinned to the corner's own (`signoff sim bench/crossings.toml write --corner C --at temp=T --at vpc=V --samples 0 -j 1`, design runs on the extracted array, outside CI). Every written cell flipped and every other cell of the column kept its value.

| Corner | VPC | Largest swing of Q (mV) | Select opens | Pulse ends | Slack '1' / '0' |
|---|---|---|---|---|---|
| ss_lowrc | 0.76 V | 42.9 | 7.59 ns | 22.7 ns | 13.6 / 28.7 ns |
| ss_lowrc | 0.84 V | 31.2 | 7.64 ns | 23.2 ns | 6.5 / 40.3 ns |
| ff_highrc_lowv | 0.76 V | 67.7 | 6.85 ns | 17.3 ns | 9.8 / 42.2 ns |
| ff_highrc_lowv | 0.84 V | 49.8 | 7.01 ns | 17.3 ns | 9.7 / 42.8 ns |

At ss_lowrc, VPC 0.84 V the written '1' keeps 6.5 ns against 19.6 ns at the locked ss corner, above the 5 ns that write_slack holds at the locked corners. The split, access and isolation decks were not rerun on the shorter pulse.

## The '1' lost at ss_lowrc, VPC 0.84 V

On commit 9153eb2 with the working tree's bench/write.sp (blob 5d8df73, drawn array), gr_wassist as committed (standard-Vt drop NMOS), the write bench at ss_lowrc, -40 C, VPC 0.84 V did not write the '1' in any of the four columns (write1_margin_mv -1620, the other rows met, 51 s of CPU). VPC 0.76 V wrote it with 4.0 ns to spare, and ff_highrc_lowv wrote everything.

We reran a copy of that run's deck with the column supply, selects, write wait, pulse timer, access gate, bit-line, data-line and the written cell's Q and QB saved, once as it was and once with the high resistor and capacitor includes in place of the low ones (build/crossings/waves, ngspice directly, 51 and 50 s of CPU). The copy at the low corner reproduced signoff's figures exactly. With the high corner the '1' is written with 5.5 ns to spare.

| Time after the clock | Low corner | High corner |
|---|---|---|
| WAIT falls | 7.0 ns | 9.0 ns |
| Select opens | 8.5 ns | 10.5 ns |
| Column supply 13.5 ns after the select | 0.98 V | 0.97 V |
| QB 13.5 ns after the select | 1.16 V | 0.04 V (flipped) |
| Pulse ends | 24.1 ns | 29.6 ns |

The column supply stalled near 1.0 V instead of reaching VPC, because the standard-Vt drop NMOS has its source at 0.84 V and little gate drive left at ss, -40 C. Q rose to about 0.52 V through the access device and QB crept down with the supply, reaching I2's trip point about 13 ns after the select opened. With the low capacitor corner the write wait ended 2 ns sooner, so the select opened with the supply higher, and the pulse ended 5.4 ns sooner. The supply went back to VDD at 24 ns with QB still at 1.14 V and Q at 0.57 V, and the cell fell back to '0'. The drop NMOS is now an lvt device (gr_wassist), which pulls the supply nearer VPC, and with it the case passes with 3.4 ns of slack (table above).

## Other crossings

These runs used the schematic of the cell with the write fix (commit 5a60474) and the earlier write bench of column 0 with schematic cells. Each was `signoff sim signoff/gurnard_ram.toml BENCH --corner C --at ... --samples 0 -j 1`, without mismatch, with the locked resistor and capacitor corner.

| Bench | Blocks it holds | ss, 1.62 V, -40 C | ff, 1.62 V, 85 C |
|---|---|---|---|
| write | gr_cell, gr_rowdec, gr_coldec, gr_wassist, gr_wdrv, gr_sense (precharge), gr_ref | both values written, the other cells kept, largest swing of Q 28.6 mV | both values written, the other cells kept, largest swing 41.1 mV, and 52.0 mV with VPC at 0.76 V |
| cell | gr_cell, gr_ref | read margin 332 mV, read1 175 mV, hold 273 mV, read current 32.8 uA | read margin 196 mV, read1 364 mV, hold 386 mV, read current 31.0 uA, leakage 1.55 nA |
| offset | gr_sense | -0.49 mV (no mismatch) | -0.49 mV (no mismatch) |

No block stopped working or missed a row at these crossings. The write bench on the drawn array was rerun at ff, 1.62 V, 85 C in the comparison above, and wrote and kept every cell at both VPC ends.

## Not run

The split at the crossed corners has no mismatch run (40 samples would take about 100 CPU minutes a corner and VPC). The pattern, energy and standby decks were not run at the crossed corners. The cell and offset benches were not rerun after the gr_sense change.
