# gr_sense input stage

gr_sense compares the two data-lines of a slice with a StrongARM latch that has PMOS inputs (pfet_01v8_lvt, W 6 um, L 0.5 um) and wide, short cross-coupled PMOS (W 4 um, L 0.15 um). Two buffers with a high trip point follow it, then the CA1 swap, a NAND output latch and the Q driver. This note records the input stages that failed before this one, and the offset of this one at the data-line level of a read in gr_core, where its sigma is 8.2 to 8.7 mV against the specification's 12 mV.

## Results

Every figure in this table comes from the schematic of gr_sense alone, from short decks outside CI, with the cross-coupled PMOS at their earlier size (W 1 um, L 0.3 um). They have not been run again since those devices were widened. In those decks the data-lines are 45 fF driven through 1 kOhm or by a read-current model, and Q drives a dfxtp_1 D input plus 20 fF. The offset has its own section below.

| Figure | Condition | Value |
|---|---|---|
| SAE to Q, 60 mV split, lines at VPC - 60 mV and VPC - 120 mV | ss, 1.62 V, -40 C | 1.3 ns |
| SAE to Q, read of '1' with 60 mV split | sf, 1.62 V, -40 C, VPC 0.84 V | 1.8 ns |
| Q rise and fall, 10 to 90 % | ss, 1.62 V, -40 C | 0.20 ns and 0.14 ns |
| Data-line load while SAE is low | tt | 6.1 fF |
| Data-line load with SAE high, latch resolved | tt | 24 fF |
| Restore to within 10 mV of VPC from VDD, 60 fF | ss, -40 C | 6.9 ns |
| VDD energy of one read, Q unchanged | tt | 0.15 pJ |
| Standby current, Q at 1 and at 0 | ff, 1.98 V, 85 C | 0.4 nA and 1.0 nA |

## NMOS inputs fail on a read of '0'

An NMOS-input latch (nfet_01v8_lvt, W 3 um, L 0.4 um) matched better, with an offset sigma of about 7 mV. It failed at ss and -40 C on a read of '0'. At SAE the data-line sat at 0.53 V and the reference at 0.64 V, and both kept falling with the cell current. The reference side could not pull its node down, so the latch never resolved and Q kept its old value. PMOS inputs see these low levels as extra gate drive, so we kept them.

## Offset of the PMOS inputs

The standard pfet_01v8 cannot be used as the input, because at ss and -40 C it passes only a few nA with 0.86 V of gate drive. The lvt PMOS has twice the Vt matching constant of the lvt NMOS (10.9 against 5.5 mV um in the PDK's mismatch model). With 3 um2 a device, the pair alone gives about 7 mV. The cross-coupled PMOS add about 6 mV more, because the pair runs at about 0.5 V of overdrive and gives little gain before they trip. On that bench, making the cross-coupled PMOS wider, longer or hvt did not lower the offset. At the level of a read they carry most of it (see below). A long hvt pair (W 1 um, L 1 um) slowed SAE to Q to between 4 and 14 ns at ss and sf, and 14 of 20 samples placed the flip outside the ramp of plus and minus 50 mV. An input pair of 6 um2 brings the sigma to about 8 mV. It costs 0.19 pJ a read, 10.7 fF of load while SAE is low, and 1.9 ns at sf, so we did not take it.

On the earlier offset bench (lines near 0.56 V, see below) the 40-sample sigma of this design was between 10.3 and 11.2 mV over three sets of 40 seeds. That is within the specification's 12 mV, but a different set of seeds can come close to the limit.

## Hysteresis and standby

When the latch outputs drove the NAND latch through the swap gates, the load they saw depended on the stored Q. This moved the flip by about 4 mV toward the previous value. The buffers on OA and OB remove this dependence, and SN and RN drive the bottom device of each NAND stack. A standard-Vt PMOS pair in the NAND latch leaked 75 nA at ff, 1.98 V, 85 C, so these devices and the tail are hvt.

## The tail kick and the offset as gr_core drives it

In gr_core the data-lines are driven only by the microamps of a cell and a reference cell, not by a low-impedance source. While SAE is low the tail node floats a threshold above the lower data-line and the input pair sits near threshold. When the tail turns on, the pair goes into strong inversion and its gate capacitance grows by about 18 fF a side. Both data-lines jump up together (by about 150 mV at tt with the lines near 0.2 V), and their difference shrinks, because the differential charge is shared with the larger gate capacitance. With matched devices the kick is the same on both inputs, so it costs gain and adds no offset. A threshold difference in the pair changes its inversion charge, though, so with mismatch the two kicks differ. With mismatch in the input pair alone, which includes this difference in the kick, samples 1 to 3 flipped within 7 mV of the matched latch (see below), so the kick is a small share of the offset.

An earlier offset bench discharged each data-line with 4 uA, so the lines sat near 0.56 V at the sense. There the sigma of 40 was 11.2 mV at tt and 10.0 mV at ff, 1.98 V, 85 C (schematic, `signoff sim signoff/gurnard_ram.toml offset --corner tt`, and `--corner ff`, on the tree of that bench). gr_core does not sense there, so these figures no longer stand for the macro. With 10 uA on both lines, near 0.25 V at the sense, a trial gave about 19 mV with 5 of 40 samples outside the ramp, which leaves that figure low. The difference after the kick over the difference at the SAE edge was 0.65 to 0.72 with 10 uA (lines near 0.21 V) and 0.78 with 8 uA (lines near 0.35 V).

## The offset bench

The offset bench (`bench/offset.sp`) now lets the macro's own read path set the level of the lines. One read of column 0 runs every 20 ns. Kit buffers drive DLPRE, CSE and RDEN, and a gr_coldec and a gr_timer take them as in gr_core, so the reference enables open and SAE fires when they would in a read. The select and reference tracks carry their extracted wire and, as kit devices of the same type and total size, the gates that the drawn array hangs on them. Both bit-lines are dummy lines of half B, each with its hold and switch on REFBB and REFB and its 3 fF to REFBB. The data-lines carry their extracted wire, including the 4.4 fF between them, the two column switches that stay off and the write driver. The three other slices load SAE.

Each bit-line is discharged by a copy of the current of one gr_ref whose drain follows the mean of the two lines. The lines therefore fall as the reference line of gr_core does, at every corner and temperature, with no parameter set per corner. On top of the copy, a differential part of up to 30 % of the same current sets the input. The copies are ideal current sources, so the mismatch of the replica moves both lines together and never enters the offset. The mismatch of the latch, the switches, the holds and the write driver does enter it.

The differential part follows a successive approximation over 13 reads. Reads 0 and 1 take the largest input of one sign (about +180 mV at tt) and reads 2 and 3 of the other, so every sample must flip inside that range. Read 4 is taken at zero, and each later read moves the input by half the previous step toward the flip, up or down as Q decided. The last step is 1/256 of the largest input, under 1 mV at every corner. A ramp of 120 reads at 3 mV a read gave the same flip on samples 1 to 3 at tt to within 0.4 mV (29.3, -30.3 and 45.3 mV with the ramp, 29.2, -29.9 and 45.5 mV with the search, design as before the change below).

Because SAE comes from the timer and not from a source edge, ngspice has no breakpoint at the sense. With steps of up to 0.5 ns the latch decided against a 130 mV input in a trial, so the step is held to 50 ps for the whole run. A step guard (a corner every 100 ps from 4 to 13 ns of each read, 0.5 ns steps elsewhere) moved samples 1 and 3 by 7 and 8 mV and took as long, because the sense fills half of each read. A sample takes 13 s of CPU at tt and at ss (520 s for 40 at tt, 1024 s for 80 at ss), so the 120 samples of the three points take about 27 CPU minutes.

`meas/offset.tcl` reads the input difference and the mean of the two lines once the tail is above 80 % of the supply, the same instant that `meas/split.tcl` uses, and Q 4 ns after SAE falls. The search puts inputs within a millivolt of the flip, and at ss, -40 C such an input can leave the latch unresolved until SAE falls, with Q changing after it (in sample 2 at ss, -40 C, Q read 0.36 V at the SAE fall and a logic level 4.4 ns later). The flip lies between the highest input that decided 0 and the lowest that decided 1, counted as before, so the order of the inputs does not matter. The measurement prints the offset and the mean level of the lines (`level_mv`). The two lowest inputs must decide 0 and the two highest 1, otherwise the flip may lie anywhere beyond the range and the run fails.

## Data-line level at tail-on

The reference line is where the flip of a read happens, so the bench aims at its level. The table gives both lines of slice 0 at tail-on in the split bench (extracted array, `signoff sim signoff/gurnard_ram.toml split --corner tt --at temp=25 --samples 0`, and `--corner ss --at temp=-40,85`, working tree before the step option was added to that deck) and the mean level in the offset bench (schematic, nominal devices, the bench above cut to 10 reads).

| Corner | Reference line, split bench | Line of a read of 0 | Line of a read of 1 | Offset bench |
|---|---|---|---|---|
| tt, 1.8 V, 25 C | 417 to 462 mV | 236 to 242 mV | 894 to 903 mV | 448 mV |
| ss, 1.62 V, -40 C | 295 to 335 mV | 105 to 107 mV | 706 to 709 mV | 314 mV |
| ss, 1.62 V, 85 C | 360 to 397 mV | 192 to 196 mV | 809 to 815 mV | 385 mV |

SAE rose 3.9 ns after the select edge in the split bench at tt and 4.0 ns in the offset bench, and 6.3 and 6.4 ns at ss, -40 C. Before the data-line wire and its coupling were split out, the bench sat 70 to 90 mV above the split bench at all three points.

## Offset at the level of a read

| Corner | Samples | Sigma | Mean | Worst | Level at tail-on | Run |
|---|---|---|---|---|---|---|
| tt, 1.8 V, 25 C | 40 | 8.15 mV | -2.8 mV | -21.4 mV | 412 to 453 mV | build/sense/a1_tt |
| ss, 1.62 V, -40 C | 40 | 8.64 mV | -0.8 mV | -23.0 mV | 258 to 348 mV | build/sense/a1_ss |
| ss, 1.62 V, 85 C | 40 | 8.65 mV | -1.6 mV | -22.1 mV | 354 to 394 mV | build/sense/a1_ss |

These come from `signoff sim signoff/gurnard_ram.toml offset --corner tt --samples 40 -j 2` and `--corner ss --at temp=-40,85`, on the working tree with the cross-coupled PMOS at W 4 um, L 0.15 um (schematic of gr_sense, gr_timer, gr_coldec, gr_ref and gr_wdrv). Every sample flipped inside the range, and the logs hold no warning.

With the earlier cross-coupled PMOS (W 1 um, L 0.3 um) the first 6 samples at tt gave 29.3, -30.3, 45.3, -5.5, -29.2 and 15.9 mV, about 31 mV sigma. With a third of the replica current (lines near 0.61 V) sample 1 went to 12.7 mV and sample 3 to -15.2 mV, which pointed at a gain that depends on the level of the lines.

### Where the offset came from

The PDK's mismatch model gives each device a Vt shift of its own, scaled by 1/sqrt(W L mult), and mult enters nothing else. In copies of the runs of samples 1 to 3 at tt we set mult to 1e8 on chosen devices, which takes their mismatch out while every other device keeps its draw. The table gives the flip with mismatch left on only in the devices named (design before the change).

| Mismatch on | Sample 1 | Sample 2 | Sample 3 |
|---|---|---|---|
| every device | 29.2 mV | -29.9 mV | 45.5 mV |
| none in gr_sense, the line switches, holds and write driver | -2.4 mV | -2.7 mV | -2.3 mV |
| input pair only | -1.7 mV | -9.6 mV | 0.9 mV |
| cross-coupled PMOS only | 15.6 mV | -20.9 mV | 35.5 mV |
| cross-coupled NMOS only | -1.9 mV | -3.2 mV | -1.2 mV |
| the other devices of gr_sense, the line switches, holds and write driver | 9.9 mV | -2.7 mV | 2.5 mV |

The timer, the decoder and the replica keep their mismatch in every row, and they move both lines together. The cross-coupled PMOS carried most of the offset. Their Vt sigma is 10.7 mV a device at W 1 um, L 0.3 um, and sample 3 put 38 mV at the input, so the input pair gives them less than unit gain. By our estimate the pair runs at about 0.9 V of overdrive with the lines at 0.3 to 0.45 V and the tail switched hard to VDD, and PA and PB have risen only about a Vt when the cross-coupled PMOS turn on. The rest (12 mV in sample 1) lies in the reset devices, the buffers, the precharge, the tail and the line switches and was not split further.

### Attempt 1: wide, short cross-coupled PMOS

The cross-coupled PMOS were resized on samples 1 to 3 at tt (harness runs outside signoff, build/sense/attr):

| Cross-coupled PMOS | Sample 1 | Sample 2 | Sample 3 | SAE to Q, 180 mV input |
|---|---|---|---|---|
| W 1, L 0.3 (before) | 29.2 mV | -29.9 mV | 45.5 mV | 0.85 ns |
| W 2, L 0.6 | 38.0 mV | -38.0 mV | 58.2 mV | 1.50 ns |
| W 2, L 1 | 71.1 mV | -74.6 mV | 108.5 mV | 2.80 ns |
| W 4, L 0.3 | 12.8 mV | -18.0 mV | 21.0 mV | 0.85 ns |
| W 8, L 0.3 | 8.0 mV | -16.4 mV | 16.6 mV | 0.95 ns |
| W 4, L 0.15 | 5.3 mV | -14.0 mV | 11.8 mV | 0.65 ns |
| W 8, L 0.15 | 3.0 mV | -13.0 mV | 8.3 mV | 0.70 ns |

Longer devices make it worse even at four times the area, and wider, shorter ones better, so the strength of the cross-coupled PMOS against the input pair matters more than their matching. We have not traced why. A likely reason is that strong cross-coupled PMOS pass the current of PA and PB into OA and OB at a larger gate drive, where their Vt difference is a smaller share of it. We took W 4 um, L 0.15 um. With it, the pair alone moved sample 2 by -7.6 mV and the cross-coupled PMOS by -4.3 mV. The 40-sample figures are in the table above, so no further attempt was made. W 8 um would take the pair's share lower still, at twice the gate load on OA and OB.

The macro with this change, nominal devices (`signoff sim signoff/gurnard_ram.toml BENCH --corner C --samples 0 -j 2`, extracted gr_array, other blocks schematic, working tree):

| Figure | Limit | Value | Condition | Run |
|---|---|---|---|---|
| split_mv | at least 60 mV | 185.2 and 171.8 mV | ss, -40 and 85 C | build/sense/split_ss |
| split_mv | at least 60 mV | 252.8 and 208.9 mV | sf, -40 and 85 C | build/sense/split_sf |
| split_mv | at least 60 mV | 184.4 and 178.5 mV | fs, -40 and 85 C | build/sense/split_fs |
| tacc_ns | at most 12 ns | 8.38 and 8.69 ns | ss, -40 and 85 C | build/sense/access_ss |
| e_max_pj | at most 4 pJ (unmet before) | 5.31 pJ, the write of 1111 over 0000 | tt | build/sense/energy_tt |

The reads in the same energy run took 4.98 and 4.85 pJ, against 4.95 and 4.82 pJ in the README's CI figures, which come from an older tree. No energy run was made on this tree with the earlier sizes, so the cost of the change is not separated from the other changes in the working tree.
The standby bench was not run. In standby SAE is low, so PA, PB, OA and OB are held at VSS and the cross-coupled PMOS have no voltage across them.
