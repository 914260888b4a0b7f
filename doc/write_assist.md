# Why the cell has a column write assist

## The failure

Without an assist the cell has no sizing that both writes a '1' and survives a read of a '0'. A '1' is written through the lone NMOS access device, whose source follows Q, so Q cannot rise above about VDD minus a body-raised threshold (near 0.9 V at fs, 1.62 V, -40 C). I1's pull-down fights it with its gate at VDD. The same pull-down, against the same access device, sets the read level of a stored '0'. The write level and the read level then sit within about 0.1 V of each other, and I2's threshold, which must lie between them, moves by about 0.2 V between sf and fs because I2 is a CMOS inverter whose ratio follows the skew.

We swept a half cell (QB forced, DC levels against I2's threshold) over 48 sizings: access device W 0.42 and 0.84 um at L 0.15 and 0.25 um, I1 pull-down L 0.15 to 2 um, I2 pull-down L 0.15 to 1 um. The sweep covered sf and fs at -40 and 85 C, ss at -40 and 85 C, ff at 85 C and tt, with VPC at its corner end. Its best sizing still missed by 122 mV nominal (write of a '1' at fs, -40 C, with the read of a '0' at sf also short by 105 mV), before any mismatch. The run is `tools/cell_window.py noassist` (schematic, outside CI).

## The fix

I2's pull-up now sits on a column supply VCS. There is one per select group and half of the rows (the four columns that share a CSB net, rows 0 to 7 on VCSL and rows 8 to 15 on VCSU, 32 cells each), and RA3 picks the half. gr_wassist holds VCS at VDD, and pulls it to VPC while WE and that group's CS are both high, so only the written column sees it. For the cell being written, QB then starts at VPC, which leaves I1's pull-down with only VPC on its gate, and I2's threshold falls to 0.2 to 0.6 V. The write of a '1' clears the assisted threshold by 0.5 V or more.

The read path is untouched, because VCS stays at VDD on reads. We could therefore make I1's pull-down long (L 1 um), which keeps the read current at 15 to 40 uA. At that current the data-line split stays usable for about a nanosecond or more, so the timer's replica tracking is not stretched.

The assist has a cost of its own. The other 15 stored '0's of the written column hold with QB at VPC, where I1's pull-up (hvt, L 0.7 um) sees VDD minus VPC on its gate and I1's pull-down only VPC. The write bench judges this case (hold_margin_mv and disturb_mv). The pull-up length was chosen for it. The column supply also swings by about 1 V every write, about 0.1 pJ for 45 fF.

## Where it is checked

The cell bench prints the read of a '0' and of a '1' against I2's threshold from VDD, the write of a '0' against the assisted threshold, the read current at ss and ff, and the leakage at ff, each with 40 mismatch samples. The write of a '1' and the hold of the other cells of a written column are judged in the write bench alone, on the drawn array, where the select, the word-line, the bit-line and the column supply move as the decoders and gr_wassist move them (see "The write on the drawn array" below).

The cell bench used to judge both with its own sources, in states that the macro never presents. Its held '0' sat with the select high, so the access gate was grounded hard, and with the bit-line at VPC. In the macro that cell's select is low, its access gate is held only through the pass PMOS from a grounded word-line, and its bit-line sits at VDD or at 0 for the whole write. Its written '1' saw the column supply at VPC for 60 ns from an ideal bit-line, where gr_wassist returns the supply 12 to 38 ns after the clock. Those two rows (cell_write with its sigma row, and cell_assist_hold) are retired in favour of the write bench.

## Pulsed assist

The first gr_wassist held the column supply at VPC for the whole 50 ns high phase of a write. In the energy run at tt (`signoff sim signoff/gurnard_ram.toml energy --corner tt`, schematic) a write of 1111 over 0000 took 5.0 pJ against 3.0 to 3.5 pJ for reads, because every stored '0' of the written column draws current through I1 while its column supply sits at VPC. The same first version also pulled the supply down through an NMOS from VPC, which has too little gate drive at ss, -40 C, and a deck of gr_wassist alone left the supply at 1.36 V there.

The assist is now a pulse. A long NMOS pair discharges about 50 fF from the rise of WE and ends the pulse about 9 ns later at tt, 16 ns at ss, -40 C and 8 ns at ff (gr_wassist alone, outside CI). The discharge is through NMOS devices, so the pulse stretches at the corners where the write through the access device is slow. The drop is a transmission gate, an NMOS for the first part and a PMOS that finishes it. The supply then reaches VPC within 1 ns of CS at tt and 0.88 V at ss, -40 C.

## The write in transient

The cell bench forces QB in its threshold sweeps, so it cannot show whether a cell is written. The write bench (bench/write.sp) writes free cells through the periphery. Its first version, used for the trials below, wrote column 0 of all four slices on a hand-built slice of the array (16 cells a column, the holds and switches of every column, the dummy lines with their reference cells) with the wire loads estimated before the array was drawn. Slices 0 and 2 start with every cell at '0' and write a '1' into row 5, so the other 15 cells hold the opposite value. Slices 1 and 3 do the reverse, and a second write reverses row 5 again. The bench prints the written cells' final Q - QB, the other cells' final Q - QB against their stored value, and the largest swing of Q in any of them. The bench as it now stands is described under "The write on the drawn array".

### What the first build did

At ss, 1.62 V, -40 C the '1' was not written. In the waveform QB of the written cell stopped at 1.40 V while Q rose to 0.45 V, and the column supply had only reached 1.10 V when the pulse ended 13 ns after WE. QB can fall only through I2's pull-up, which stops a threshold above its gate Q. With QB at 1.4 V, I1's pull-down holds Q at 0.45 V, where I2's standard-Vt pull-down passes about 15 nA, far too little to move the 7 fF on QB within the pulse. The '1' also failed at fs, sf and tt at -40 C, and every case passed at 85 C.

### Trials

Each trial ran the write bench at ss, fs, sf and tt at -40 C, at fs, 85 C and at ff, 85 C with VPC at 0.76 V, without mismatch, and the cell bench at sf, -40 C, VPC 0.84 V for the read margin of a '0' (DC, nominal). They ran outside CI on copies of the run folders of `signoff sim signoff/gurnard_ram.toml write` and `cell`, with gr_cell, gr_wassist or gr_coldec replaced (schematic).

| Trial | Change | '1' written at -40 C | Hold at ff, 85 C | Read margin (mV) |
|---|---|---|---|---|
| 0 | first build | none | held | 174 |
| 1 | I2 pull-down lvt 0.42/0.15 | sf, tt | held | 118 |
| 2 | I2 pull-down lvt 0.42/0.5 | sf, tt | held | 110 |
| 3 | 1 with I2 pull-up pfet_01v8 0.42/0.15 | sf, tt | held, but 3.7 nA a cell at ff | 155 |
| 4 | 1 with I2 pull-up pfet_01v8 0.42/0.35 | sf, tt | held | 106 |
| 5 | 1 with I1 pull-down L 1.5 | sf, tt | held | 39 |
| 6 | 1 with 4 um drop devices | fs, sf, tt | lost | 118 |
| 7 | 6 with the supply low for the whole write | sf, tt | lost | 118 |
| 8 | first cell, 4 um drop, selects opened 5 ns after the drop | fs, sf, tt | lost | 174 |
| 9 | 8 with I2 pull-up lvt 0.42/1.0 | sf, tt | held | 263 |
| 10 | 9 with I2 pull-down lvt 0.42/0.15 | sf, tt | held | 177 |
| 11 | 10 with I1 pull-down L 1.5 | ss, sf, tt | held | 98 |
| 12 | 11 with the pulse 1.75 times longer | all | lost | 98 |
| 13 | 12 with I1 pull-up L 2 | all | held, Q swing 147 mV | 98 |
| 14 | 13 with I1 pull-down L 1.25 | all | held, Q swing 122 mV | 132 |

Trial 8 shows the mechanism. With Q still at 0, QB can follow the column supply down to a PMOS threshold above ground, so a cell whose select opens after the drop starts the write with I1's pull-down much weaker. That alone does not write at ss, -40 C, because the hvt pull-up stops QB near 1.08 V even with Q at 0. An lvt pull-up at L 1.0 (trial 9) lets QB follow the supply and leaks 2.4 nA at ff, 85 C with a stored '1', against 0.03 nA for the hvt one. L 0.5 leaked 29 nA. I1's pull-up at L 2 keeps the half-selected '0's of the column when the pulse is longer (trials 12 and 13).

Trial 14 was built with the wait in gr_coldec, and the write bench with 40 samples at fs, -40 C then failed the '1' in 23 of 40 samples. On 16 of those samples a 1.7 times longer pulse left 1 failure, a longer wait with the longer pulse 1, I1's pull-down at L 1.5 8, and I2's pull-down at W 0.84 none. That version (trial 15) wrote every sample at fs and ss, -40 C.

The cell bench was then rebuilt to take every level from free cells in transient, and it showed that trial 15 loses a stored '0' on a read from a bit-line held at VPC at sf, 85 C and at ff, 85 C. With QB free, the lvt pull-down of I2 starts to pull QB down at the read level of Q, which weakens I1's pull-down and lifts Q further. The first-build cell held there by 203 mV. The later trials were judged on the read at sf, 85 C, VPC 0.84 V and at ff, 85 C (free cells, nominal) and on 16 samples of the write bench at fs, -40 C.

| Trial | Change from 15 | Read margin sf, 85 C (mV) | Read margin ff, 85 C (mV) | '1' written, fs, -40 C |
|---|---|---|---|---|
| 15 | none | lost | lost | 16 of 16 |
| 16 | I2 pull-down nfet_01v8 0.42/0.15, wait 2.5 and pulse 2 times longer | 128 | 244 | 3 of 16 |
| 17 | I2 pull-up W 0.64, I1 pull-down L 1.0 | 105 | 161, but 4.1 nA a cell | not run |
| 18 | I2 pull-down L 0.25, I1 pull-down L 1.0 | 108 | 180 | 16 of 16 |

In trial 16 the waveform at fs, -40 C shows QB stopping 0.42 V above Q (0.66 V) once the access gate opens, where a standard-Vt pull-down passes too little. An lvt pull-down is therefore needed, and its length is what keeps I2 above the read level when hot.

Trial 18 then failed the cell leakage row. With 40 samples at ff its worst cell leaked 4.04 nA against 4 nA, through the lvt pull-up of a cell holding '1'. A longer pull-up cuts the leakage but lowers I2's threshold again, so the stronger I1 pull-down has to bring the read level down with it. Those trials used 40 samples of the cell bench at ff and at sf, 85 C, VPC 0.84 V, and 16 samples of the write bench at fs and ss, -40 C.

| Trial | Change from 18 | Worst leakage at ff (nA) | Worst read margin, sf, 85 C (mV) | Writes failed, fs and ss |
|---|---|---|---|---|
| 18 | none | 4.04 | 73.6 | not run at ss |
| 19 | I2 pull-up L 1.25 | 2.75 | lost in some samples | not run |
| 20 | I2 pull-up L 1.25, I1 pull-down L 0.8 | 2.75 | 115.5 | 0 and 2 of 16 |
| 21 | 20 with a 1.6 times longer pulse | 2.75 | 115.5 | 0 of 16 at ss, but the '0' is lost at ss, 85 C |
| 22 | 20 with a 1.5 times longer select wait | 2.75 | 115.5 | 0 of 16 |

In trial 21 the pulse outlasted the whole write at ss, 85 C, because the NMOS timer is slowest there, and with the column supply still at VPC QB of a cell being written to '0' could not rise before the access closed. The longer wait of trial 22 lets the supply get lower before the access gate opens, and it costs no read time. Trial 22 is built.

### The fix

| Device | First build | Now |
|---|---|---|
| I1 pull-up | pfet_01v8_hvt 0.42/0.7 | pfet_01v8_hvt 0.42/2 |
| I1 pull-down | nfet_01v8 0.42/1.0 | nfet_01v8 0.42/0.8 |
| I2 pull-up | pfet_01v8_hvt 0.42/0.15 | pfet_01v8_lvt 0.42/1.25 |
| I2 pull-down | nfet_01v8 0.42/0.5 | nfet_01v8_lvt 0.84/0.25 |

gr_coldec now holds every select shut in a write until WAIT falls, a few nanoseconds after WE and longer where NMOS devices are slow, and gives gr_wassist its own early column selects (WS0 to WS3), so the column supply starts down before the access gates open. The drop devices of gr_wassist are 4 um wide, and its pulse timer is 1.75 times longer. Reads are untouched apart from one more series PMOS in the select path.

### Results on the slice bench

From the CI run of commit 5a60474 (`bash .ci/run` on a clean clone, schematic): the '1' and the '0' are written and every other cell of the column keeps its value at all five corners at -40 and 85 C, and at ff, 85 C with VPC at 0.76 V. With 40 samples at fs and at ss, -40 C none fails. The largest swing of Q in a cell of a written column is 71.6 mV, at fs, 85 C. The cell bench from free cells gives a worst read margin of 117.8 mV (sf, 85 C, VPC 0.84 V, 40 samples, sigma/mean 0.084) and a worst leakage of 3.54 nA (ff, 40 samples). The checkerboard now reads back with no error at all five corners, where the first build lost every '1' at ss, sf and fs.

The lvt pull-up costs standby current. The standby deck at ff gives 0.731 uA with every cell holding '1' in the same run, against 0.100 uA before. That is within the 2 uA limit but misses the 500 nA stretch, which the first build met. The write of 1111 over 0000 also costs more, 4.31 pJ at tt against 4.06 pJ, because the wider drop devices move more charge on the column supply.

## The write on the drawn array

### The bench

bench/write.sp now instantiates gr_core, the core as the macro has it without the sequencer: the decoders, gr_wassist, the timer, the four sense slices and write drivers, gr_wires and gr_array. gr_array is drawn, so signoff runs its extracted netlist (capacitance with coupling) in place of the instance, and the write sees the drawn loads with every coupling between lines and cells (about 37 fF of word-line, 142 to 155 fF of select and 96 fF of column supply, as the design review of the drawn array gives them). Control inputs come from sources through kit buffers with the sequencer's timing, and each output drives a flop input and 20 fF.

Row 5 of column 0 of every slice is written twice, with D = 1010 and then 0101. Columns 0, 4, 8 and 12 share select 0 and column supply 0, so every written column sees the same pulse. In slices 0 and 2 every cell starts at '0', in slices 1 and 3 at '1', so the other 15 cells of each written column hold the opposite of the value written, and each of them sees its bit-line at VDD in one write and at 0 in the other. No node is forced. The cells start from `.ic` and the operating point, as in the retention deck (for example `v(xcore.xarray.xc5_0_q)`).

| Figure | Meaning |
|---|---|
| write1_margin_mv, write0_margin_mv | Q - QB of the four written cells, signed by the value written, about 45 ns after each write ends, worst cell |
| write_margin_mv | the lower of the two |
| hold_margin_mv | Q - QB of the other 60 cells of the written columns at the end, signed by the value held, worst cell |
| disturb_mv | the largest swing of Q away from its held level in those cells |
| assist_start_ns, select_open_ns, assist_end_ns | column supply 0 half way down, select 0 half way down, and the supply half way back, from the first rising clock edge |
| write1_slack_ns | end of the assist pulse less the time at which Q of the slowest written '1' passes QB |
| write0_slack_ns | close of the word-line less the time at which Q of the slowest written '0' falls below QB |

The two slack figures have no rows. They show how much of the window a write uses, and a cell that never flips prints -1e9. They differ because the two values are completed by different edges. A '1' must flip while the supply is low, because once it is back at VDD I2's pull-up holds QB high again. For a '0', Q falls at once, but QB rises only when the supply returns to VDD, since I2's lvt pull-up passes little from a supply near VPC with its well at VDD. The '0' therefore completes at the end of the pulse while the word-line still holds Q at 0 (at ss, -40 C, VPC 0.84 V, Q is 0.01 V and QB 0.08 V just before the pulse ends, and QB reaches 1.5 V about 4 ns later).

The deck runs with `method=gear` at the default tolerances and a 1 ns largest step, like the other macro decks (design review, R22). A copy with `reltol=1e-4` at ss, -40 C, VPC 0.84 V, run on the circuits before the fix below, gave the same margins, a disturb of 28.2 against 25.6 mV, a '1' slack of 5.30 against 5.54 ns, and the pulse and select edges within 0.04 ns. One run at ss, -40 C takes about 52 s of user time for the whole `signoff sim` (extraction of gr_array included), where the slice bench took 13.6 s. The nominal set of 14 runs below took 858 s, and the 82 runs of the 40-sample set took 5400 s, 66 s a run.

### The '1' at VPC 0.84 V

The first 40-sample run at ss, -40 C, VPC 0.84 V was stopped after five samples, because samples 2 and 4 had lost the '1' (column 4 in sample 2, columns 0 and 4 in sample 4). In sample 2 the column supply fell from 1.62 V to only 1.10 V by the time the select opened, 10.9 ns after the clock, and to 0.98 V by the end of the pulse at 28.8 ns. The written cell's Q rose to 0.52 V and its QB fell to 1.21 V, and they crept to 0.56 and 1.15 V before the pulse ended. The cell then fell back, with Q at 0.34 V and falling 10 ns later.

The supply never reached VPC. The NMOS drop device has its source at VPC, so at 0.84 V its gate drive is only 0.78 V against a body-raised threshold at ss, -40 C. The PMOS that finishes the drop has its source near 1 V and its well at VDD. Both are nearly off 0.15 V above VPC. The slice bench never showed this, because it carried 45 fF of column supply where the drawn one has 96 fF, besides the QB nodes of 64 cells.

| Trial | Change | Column supply at select open and at pulse end, ss, -40 C, VPC 0.84 V, sample 2 | '1' written, samples 1 to 4 |
|---|---|---|---|
| 22 | as built before | 1.10 V, 0.98 V | 2 of 4 |
| 23 | NMOS drop device of gr_wassist nfet_01v8_lvt, same 4/0.15 | 1.04 V, 0.85 V | 4 of 4, '1' slack 6.2 to 11.5 ns |

Trial 23 is built. The lvt drop device is off with its gate at 0 and its source at VPC, so it adds no standby path. These runs used `signoff sim build/write/scratch.toml write_wave --corner ss --at temp=-40 --at vpc=0.84 --samples 4 -j 2`, a copy of the bench that also writes its waveforms, on the circuits of commit 9153eb2 (extracted array, schematic periphery).

The deeper drop also takes the QB nodes of the held '0's lower. In nominal runs on the circuits of 9153eb2, before and after the change, the largest swing of Q went from 34.2 to 41.8 mV at ss, -40 C and from 57.6 to 94.9 mV at fs, -40 C, both at VPC 0.76 V. Because gr_wassist is part of gr_core, the change reaches every macro deck that writes (pattern, isolation, access, energy and reset), none of which has been rerun with it here.

The write row's planted fault typed I2's pull-down as a standard-Vt device in gr_cell's schematic only. The write bench now runs the extracted array, so that patch no longer reaches the bench and would only break LVS. Its replacement (tests/cases/write_fault_pulldown_vt.patch) makes the same change in the layout script and the schematic alike. With the lvt drop device that fault still writes at ss and fs, -40 C, VPC 0.76 V, but it loses the '1' at both with VPC 0.84 V (nominal runs on a copy of the circuits of 2e58f01 with the patch applied and `make array-layout`), so it is aimed at the nominal row at VPC 0.84 V.

### Results on the drawn array

These are design runs on the circuits of commit 2e58f01 with the lvt drop device, the extracted gr_array and schematic periphery. `nominal` is `signoff sim build/write/scratch.toml write --samples 0 -j 2`, which runs every row of the write bench without mismatch (855 s of user time). `vpc084` is `signoff sim build/write/scratch.toml write --corner ss,fs --at temp=-40 --at vpc=0.84 --samples 40 -j 2`, and `vpc076` the same at fs alone with `--at vpc=0.76` (2593 s for its 41 runs). build/write/scratch.toml includes signoff/gurnard_ram.toml and adds the trial rows. Every run.log is free of warnings.

| Figure | Corner | Samples | Worst | Run |
|---|---|---|---|---|
| write_margin_mv, hold_margin_mv | every corner at -40 and 85 C, tt at 25 C, ff at 85 C with VPC 0.76 V | nominal | every written cell at its new value and every held cell kept, at full swing (1619.6 mV at fs, 85 C) | nominal |
| write_margin_mv, hold_margin_mv | ss and fs, -40 C, VPC 0.84 V | nominal | the same, '1' slack 12.7 ns (ss) and 7.6 ns (fs) | nominal |
| disturb_mv | every corner at -40 and 85 C | nominal | 101.9 mV at ff, 85 C | nominal |
| disturb_mv | tt, 25 C, and ff, 85 C with VPC 0.76 V | nominal | 82.7 and 142.2 mV | nominal |
| write_margin_mv, hold_margin_mv | ss, -40 C, VPC 0.84 V | 40 | none of 40 fails, disturb 43.2 mV at most | vpc084 |
| write_margin_mv, hold_margin_mv | fs, -40 C, VPC 0.84 V | 40 | none of 40 fails, disturb 59.6 mV at most | vpc084 |
| write_margin_mv, hold_margin_mv | fs, -40 C, VPC 0.76 V | 40 | none of 40 fails, disturb 108.6 mV at most, '1' slack 9.6 to 11.4 ns | vpc076 |

The '1' slack over the 40 samples at VPC 0.84 V was -2.6 to 14.3 ns at ss (mean 10.1 ns, sigma 3.6 ns) and 3.5 to 8.8 ns at fs (mean 7.1 ns, sigma 1.2 ns). Sample 17 at ss flipped 2.6 ns after the column supply had passed half way back, and was still written, so the slack is a measure of the window and not the edge of failure. The bench therefore shows every sample written but gives no sigma figure for the '1'. The retired cell_write_sigma row gave none either, because its figure was a written level at full swing (sigma/mean 0.0076).

## A failing sample on the narrow cell

The CI run of a29bd62 was the first to run all 40 mismatch samples of the write bench at ss, -40 C, VPC 0.84 V on the narrow cell. Sample 34 does not write its 1: the cell at row 5, column 12 (slice 3) keeps its 0 through the second write, while the other three slices write both values, and the assist pulse ends 30.3 ns after the clock edge. The same sample started with Q and QB both set by .ic fails in the same way (pulse end 30.1 ns), so the way the run starts is not the cause. The other 39 samples at that setting, the 40 at fs and the 40 at fs with VPC 0.76 V wrote and held. Sample 34 fails the same way in a design run of `signoff sim` on the previous revision (cells set by .ic) and in a copy of that deck with the cells started through start_values, with the same margins to 0.01 mV. The waveforms below are from a copy of the first with the cell's nodes saved (outside CI, no other change).

| Time after the clock (ns) | Q | QB | Column supply | Access gate | Bit-line |
|---|---|---|---|---|---|
| 3 | 0 | 1.45 V | 1.33 V | 0 | 0.82 V |
| 8 | 0 | 1.11 V | 1.09 V | 0 | 0.81 V |
| 12 | 0.50 V | 1.23 V | 1.02 V | 1.62 V | 1.36 V |
| 20 | 0.52 V | 1.20 V | 0.92 V | 1.62 V | 1.37 V |
| 28 | 0.55 V | 1.15 V | 0.87 V | 1.62 V | 1.41 V |
| 35 | 0.37 V | 1.51 V | 1.58 V | 1.62 V | 1.17 V |

Before the select opens, QB follows the column supply down as it should. Once the access gate opens, Q rises only to 0.50 V, because I1's pull-down still sees QB at 1.2 V and the bit-line sags to 1.36 V through the column switch. From then on QB stops following the supply: I2's lvt pull-up has Q on its gate, 0.6 V below QB, near its threshold at ss, -40 C. I2's pull-down, with 0.5 V on its gate, passes too little to pull QB down. The cell creeps (Q from 0.50 to 0.56 V by the end of the pulse) but is still at 0 when the pulse ends, and the returning supply restores it. This is a marginal write of that sample's devices, not a solver step.

### Trials on sample 34

Trial 4 below is now the design: gr_wassist's drop NMOS is 4 um wide.

Each trial is one change in a copy of that sample's deck with the cells started through start_values, at ss, -40 C, VPC 0.84 V (outside CI). The slack is the time by which the written cell flips before the pulse ends.

| Trial | Change | Sample 34 | '1' slack | Pulse end |
|---|---|---|---|---|
| 0 | none | not written | | 30.3 ns |
| 1 | I2 pull-down 1.26 um in place of 0.84 um, every cell | not written | | |
| 2 | pulse timer's long pair L 9 in place of 7 | written | 3.5 ns | 38.4 ns |
| 3 | drop NMOS 3 um in place of 2 um | written | 1.5 ns | 30.1 ns |
| 4 | drop NMOS 4 um | written | 12.2 ns | 30.3 ns |
| 5 | trials 2 and 3 together | written | 9.4 ns | 38.6 ns |

A stronger I2 pull-down does not help, because with Q near 0.5 V it is still close to its threshold at ss, -40 C. What the cell needs is QB low before the access gate opens. QB can only fall through I2's pull-up into the column supply, and that pull-up turns off as soon as Q rises. The wider drop device of trial 4 takes the column supply down faster, so QB follows it before the select opens 9.8 ns after the clock, and Q then rises against a weak I1 pull-down. A longer pulse works too, but it costs energy in every write, because every stored 0 of the written column draws current through I1 while its supply is low. The drop device's width costs nothing in standby, because its gate sits 0.84 V below its source at VPC (0.7239 uA at ff with 2 um and with 4 um, design runs).

With the 4 um drop device, a copy of the write_high_vpc decks with I2's pull-down changed to a standard-Vt device in the extracted netlist wrote its 1 at ss and at fs, -40 C, VPC 0.84 V, nominal devices, 2.8 ns after the pulse ends (outside CI). That is the slip of the planted layout fault (tests/cases/write_fault_pulldown_vt.patch), and it suggested that write_high_vpc might no longer catch it. The fault had been caught only because the nominal write had little room, and no row measured that room.

The 4 um device therefore came in with a row on that room. write_slack holds the time by which the written '1' flips before the pulse ends to at least 5 ns at ss and fs, -40 C, VPC 0.84 V, nominal devices, and the same patch is planted against it as the fault write_slack_pulldown_vt. In the CI run of e507d0a the drawn fault, extracted from its own layout, did not write its 1 at fs and wrote it 3.1 ns after the pulse end at ss. So write_high_vpc still catches it at fs, and write_slack catches it at both corners. The netlist copy above differed from the drawn fault, and we have not traced why.

| 4 um drop device, design run of `signoff sim signoff/gurnard_ram.toml write` on commit a55c390 | Figure |
|---|---|
| Every write row, 134 runs | met |
| '1' slack, nominal, ss and fs, -40 C, VPC 0.84 V | 16.6 and 9.6 ns |
| '1' slack over 40 samples, ss, -40 C, VPC 0.84 V | 10.3 ns at least, mean 14.9 ns, sigma 1.7 ns |
| '1' slack over 40 samples, fs, -40 C, VPC 0.84 V | 6.8 ns at least, mean 8.4 ns, sigma 0.8 ns |
| '1' slack over 40 samples, fs, -40 C, VPC 0.76 V | 10.8 ns at least, mean 11.9 ns |
| Largest disturb of a held cell | 103.5 mV at ff, 85 C (76.7 mV with 2 um) |
| Standby current at ff | 0.7239 uA, the same as with 2 um |