# gr_array layout

## Design

The cell array gr_array is drawn in Magic by layout/gr_array.tcl on the sky130A logic rules. It holds the circuit of spice/gr_array.sp. There are 16 x 16 gr_cell, and each column has its low-Vt bit-line hold NMOS and its transmission-gate column switch. Each slice has two dummy bit-lines, one for half A and one for half B. Each dummy bit-line carries 15 idle access devices, a gr_ref reference cell, a hold and a switch.

Every device of gr_cell has its channel along the column, so the long devices (the 2 um pull-up of I1, the 0.8 um pull-down of I1 and the 1.25 um pull-up of I2) make the row taller and not wider. The cell holds four columns of diffusion, each 0.42 um wide: ng under pg, then na, then pd1 under pu1, then pd2 under pu2. pd2 is drawn as two 0.42 um fingers on a shared VSS contact, which LVS merges into the 0.84 um device. The gates of pd1 and pu1 are joined by a poly strip on the right of their column, and those of pd2 and pu2 by one on the left of theirs. Each strip has one contact, and the drain of the other inverter reaches it in local interconnect over the first strip, so the two cross-couplings never cross in one layer. The gates of ng and pg share a poly strip on the left edge of the cell, with the select contact in the middle.

The channel length of xpu1 is the value pull_up_length at the top of the script, and the row height follows it (4.98 um at 2 um, 4.685 um at 1 um). A build with 1 um passes both DRC decks and fails LVS only on that length, as it should while spice/gr_cell.sp says 2 um.

Each column has three metal2 lines, 0.14 um wide between their via pads: the select at x = 0.14 um over its gate contact, the bit-line at 1.45 um and the column supply at 2.845 um, so neighbours are 1.17 to 1.26 um apart. The column supply is quiet during a read and lies between the bit-line and the select of the next column, which keeps that select from kicking the bit-line. The select reaches its bus through the select line of the column switch, in one drop per column.

Each dummy bit-line has a reference select track beside it, REFAB in half A and REFBB in half B. These nets fall like a select when their dummy gives the reference, because they drive the dummy's switch PMOS and hold. The track is drawn exactly as the column select beside a bit-line (the same procedure, select_run, at the same place), so a select that falls kicks the selected bit-line and its reference by nearly the same charge. A dummy column has no column supply, so a VDD line on metal2 takes the column supply's track. Without it the reference select of the half-B column kicked the first bit-line of the next slice (see Problems met).

The column supplies are split between rows 7 and 8, so that a write pulls down the supply of only the eight rows that hold the written word (see the design note on the access energy). The cells of row 7 are gr_cell_cut, a flattened copy of gr_cell whose column supply line stops 0.14 um short of the cell top, which leaves the metal2 minimum gap to row 8. The lower supplies VCSL0 to VCSL3 drop to the bus below the periphery as VCS did before. The upper supplies VCSU0 to VCSU3 run on up past row 15 to four metal3 tracks above the array, at the pitch and width of the lower bus. gr_wassist reaches them in gr_core, and gr_wires carries 12 fF on each for the run up the side of the array, which is not drawn.

The script draws six leaf cells once and places them as arrays.

| Cell | Contents | Placed |
|---|---|---|
| gr_cell | The 7T cell with its seven devices at the sizes of spice/gr_cell.sp | 4 x 15 in each slice |
| gr_cell_cut | gr_cell with its column supply line stopped short of the top | row 7 of each slice |
| gr_idle | One idle access device of a dummy bit-line, drawn as na with its gate and source at VSS, a substrate and a well tap, the reference select run and the VDD line | 1 x 15 in each dummy column |
| gr_refcell | The four series devices of gr_ref, with 1 um pull-downs as in spice/gr_ref.sp, in two strips under shared REF and VDD gates, the taps, the reference select run and the VDD line | row 0 of each dummy column |
| gr_colsw | Low-Vt bit-line hold to VPC, the column switch and a well tap | 24 x 1 under the columns |
| gr_tap | A substrate and a well tap | left of every row |

gr_cell has no taps. The taps of the dummy columns and the column of gr_tap at the left edge keep every diffusion within the 15 um latch-up distance that Magic checks (LU.2, LU.3).

The low and high threshold devices are painted as Magic's nfetlvt, pfetlvt and pfethvt types. Magic writes the LVTN and HVTP layers around them into the GDS. Word-lines and the VDD and VSS rails run horizontally on metal1, and the local wiring of each cell is on li1. A VSS strap on metal2 runs down the left edge and a VDD strap down the right edge.

Below the column periphery, the selects, column supplies, reference enables, VPC and the data-lines of each slice are buses on metal3. The tracks are 0.30 um wide at a 1.40 um pitch, so neighbours are 1.10 um apart, and each track ends just past its last via. Top to bottom the order is VPC, DLA, DLB, CSB0 to CSB3, REFAB, REFBB, CS0 to CS3, REFA, REFB and VCSL0 to VCSL3 (the list tracks in the script). The nets with many drops sit high, so that their metal2 drops cross few switched tracks on the way down. The column supply steps left to x = 2.33 um at the top of the switch and drops there, away from the enable line. No quiet track is placed between groups. At these gaps a VDD or VSS track between two switched tracks would take the place of the other switched net as the neighbour of each, which leaves their total unchanged and adds height.

The sums below are of the 16 switched control nets (CSB0 to CSB3, CS0 to CS3, VCS0 to VCS3, REFA, REFB, REFAB, REFBB), from extractions of the present layout with only bus_pitch changed.

| Bus pitch (um) | 1.00 | 1.20 | 1.40 | 1.70 | 2.00 |
|---|---|---|---|---|---|
| Sum of the 16 switched nets (fF) | 989.9 | 981.0 | 978.8 | 982.9 | 992.3 |
| Bus height (um) | 19.0 | 22.8 | 26.6 | 32.3 | 38.0 |

Beyond 1.40 um the longer drops cost more than the wider gaps save. Two other bus orders (the column supplies above the enables, or at the top) gave 980.4 and 981.4 fF, and moving the select line to 0.35 um or the column supply line to 2.55 um gave 985.8 to 997.4 fF with more bit-line load, so these are left as drawn.

Each slice holds its four data columns and then the dummy bit-lines of halves A and B, so the array has 24 columns.

| Dimension | Value |
|---|---|
| Cell pitch | 4.10 um wide, 4.98 um tall |
| Dummy column pitch | 4.10 um |
| Column periphery | 3.80 um tall |
| Bus | 19 tracks at 1.40 um below, 26.6 um tall, and 4 above the array |
| Array | 24 columns (16 data, 8 dummy) by 16 rows |
| Outline | 102.0 um x 115.38 um, 11,769 um2 |

## Ports

Every port is labelled on metal in the top cell, in the port order of spice/gr_array.sp.

| Ports | Layer | Place |
|---|---|---|
| WL0 to WL15 | metal1 | left edge of each row |
| BL0 to BL15, DBA0 to DBA3, DBB0 to DBB3 | metal2 | top edge of each column |
| CSB0 to CSB3, CS0 to CS3, VCSL0 to VCSL3, REFA, REFB, REFAB, REFBB, VPC | metal3 | left end of each bus below the array |
| VCSU0 to VCSU3 | metal3 | left end of each bus above the array |
| DLA0 to DLA3, DLB0 to DLB3 | metal3 | left end of each slice's data-line bus |
| VDD | metal2 | right strap |
| VSS | metal2 | left strap |

## Running

`make array-layout` runs the script in Magic and writes build/layout/gr_array.gds and the .mag files of the top cell and the leaf cells. It takes about a second. `make array-picture` draws doc/gr_array_layout.png from the GDS with KLayout in batch (layout/gr_array_png.py). `signoff run signoff/gr_array.toml` then judges the GDS, and `make signoff-run` builds the layout before it runs the configurations.

![gr_array](gr_array_layout.png)

## Results

The figures below come from `signoff run signoff/gr_array.toml -j 1` on the working tree, which passed including the planted faults. The extracted netlist is also written by `signoff extract signoff/gr_array.toml gr_array`.

| Check | Result |
|---|---|
| DRC, Magic drc(full) | no violation |
| DRC, kit KLayout deck sky130A_mr.drc (FEOL, BEOL, off-grid) | no violation |
| LVS against spice/gr_array.sp | 2272 extracted devices (1971 once netgen merges parallel ones) and 71 ports match |
| Extraction, capacitance with coupling | 2,547 fF of wiring capacitance, no resistors |
| Planted fault (select via pads at 0.14 um) | caught by bitline_cap, 22.68 to 23.64 fF |

The row bitline_cap measures the capacitance of bit-line 5 on the extracted netlist with bench/gr_array_bl.sp. The column is deselected and all word-lines are low. The limit of 21 fF is the bit-line load that gr_core assumed before the array was drawn, which is the devices of the column (6.34 fF at ss, from the same bench with `--schematic`) with 10 fF to ground and 2.5 fF to each neighbouring bit-line.

| Corner | Extracted | Schematic devices only | Limit |
|---|---|---|---|
| tt | 18.80 fF | 6.23 fF | 21 fF |
| ss | 19.21 fF | 6.34 fF | 21 fF |
| ff | 18.25 fF | 5.68 fF | 21 fF |

The planted fault tests/cases/fault_select_spacing.patch sets select_x to 1.11 um, which puts the via pads of every select track 0.14 um from the bit-line, the metal2 minimum, and the line itself 0.20 um from it. On a patched copy of the project, `signoff run signoff/gr_array.toml --only drc,lvs` passes, so only the bit-line load shows it.

## Coupling

The selects and column supplies swing the full supply, so their coupling to the bit-lines is listed per pair. These figures come from the extraction of the working tree (`signoff extract signoff/gr_array.toml gr_array`), summed over every capacitor between the two nets. Column k of a slice is bit-line 4s + k.

| Aggressor | Victim | Coupling |
|---|---|---|
| CSBk | its own bit-line, in each slice | 2.91 fF |
| REFAB | every DBA | 2.83 fF |
| REFBB | every DBB | 2.83 fF |
| VCSLk, VCSUk | its own bit-line | 1.36, 1.32 fF |
| REFA, REFB | their dummy bit-lines | 0.09 fF |
| CSBk, VCSk, REFAB, REFBB | any other bit-line or dummy bit-line | under 0.02 fF |
| Bit-line | neighbouring bit-line | 0.07 fF at most |

The select couples to its bit-line along the 1.17 um between the two metal2 lines. The reference select gives its dummy bit-line 2.83 fF, which is 97% of what the select gives its bit-line. The column supply moves only in a write of its own column, while that bit-line is driven.

The control nets couple to each other along the metal3 buses, where the select line of one column runs beside the column supply line of the column to its left, and where the drops of the column supply and the enable run down together.

| Net | Net | Coupling |
|---|---|---|
| Any bus track | the next track in bus order | 4.0 to 5.2 fF |
| CSBk, REFAB | VCSL and VCSU of the column to the left | 5.6, 5.5 fF |
| CSBk | its own VCSLk | 0.6 fF |
| VCSLk | CSk | 3.7 fF |
| CSBk | CSk | 0.2 fF |
| REFA, REFB | REFAB, REFBB | 0.9, 1.0 fF |
| REFAB, REFBB | each DLA, each DLB | 0.10, 0.11 fF |
| DLAs | DLBs, same slice | 1.2 fF |

Whole wiring capacitance per net, from the same extraction:

| Net | Wiring |
|---|---|
| Bit-line | 12.48 to 12.50 fF |
| Dummy bit-line | 12.14 to 12.17 fF |
| Word-line | 14.9 to 15.4 fF |
| CSB0 to CSB3 | 90.2 to 98.9 fF |
| CS0 to CS3 | 20.8 to 24.5 fF |
| VCSL0 to VCSL3 | 49.0 to 50.9 fF |
| VCSU0 to VCSU3 | 36.7 to 39.2 fF |
| REFA, REFB | 29.1, 29.2 fF |
| REFAB, REFBB | 69.0, 67.5 fF |
| DLA, DLB (inside the array) | 9.2, 9.3 to 10.1 fF |

Of the 96.4 fF on CSB1, 20.6 fF is to VSS (the substrate), 14.2 fF to VDD (the n-wells and rails), 11.7 fF to its four bit-lines, 11.1 fF to VCS0, 8.4 fF to its two bus neighbours, 5.1 fF to the word-lines and 17.6 fF to the nodes inside the cells, of which 9.5 fF is the q and qb of the column to its left, whose gate ends face the select strip 0.215 um away.

The table compares three extractions: the first layout (commit a9e2e0e), the same 7.65 um cell with the spread bus and the select moved left of the bit-line, and the 4.10 um cell before the column supplies were split. The split itself moved the whole array from 2,517 to 2,547 fF.

| Net | First layout (fF) | 7.65 um cell, spread bus (fF) | 4.10 um cell (fF) |
|---|---|---|---|
| CSB0 to CSB3 | 142.0 to 155.4 | 87.8 to 93.4 | 90.2 to 98.9 |
| CS0 to CS3 | 50.8 to 51.7 | 26.3 to 30.5 | 20.8 to 24.5 |
| VCS0 to VCS3 | 95.8 to 96.5 | 71.3 to 73.5 | 76.5 to 78.4 |
| REFA, REFB | 58.2, 58.6 | 36.5, 37.4 | 29.1, 29.2 |
| REFAB, REFBB | 131.5, 132.2 | 71.2, 70.8 | 69.0, 67.5 |
| Sum of these 16 nets | 1576.0 | 983.0 | 978.8 |
| Word-line | 36.0 to 36.8 | 34.9 to 35.7 | 14.9 to 15.4 |
| Sum of the 16 word-lines | 578.1 | 560.5 | 238.7 |
| Bit-line | 12.43 to 12.53 | 12.15 to 12.19 | 12.48 to 12.50 |
| Whole array | 3623 | 3228 | 2517 |
| Outline | 187.2 x 93.2 um | 187.2 x 105.75 um | 102.0 x 110.23 um |

On the 7.65 um cell, the 593 fF saved on the 16 nets came from trimming the tracks to their last via (about 105 fF), the wider gaps, narrower tracks and new order of the bus (about 215 fF), the select moved over its gate contact (about 240 fF) and the narrower select and supply lines (about 30 fF), from successive extractions with one change at a time. The metal1 run under the bit-line was the largest part of the select move. It coupled about 9 fF of each select to the word-lines and 15 fF to the cell nodes. The narrow cell halves the bus and word-line lengths, but it brings the three metal2 lines of a column closer, so the selects and column supplies gain on the column what they lose on the bus, and their sum stays where it was. The word-lines fall to 41% and the array area to 64% of the first layout.

## Loads in the macro

The macro figures in this section were taken on the first layout (7.65 um cell, 0.3 um bus gaps, select track right of the bit-line, commit a9e2e0e and before) and have not been rerun on the present one. The extracted netlist the macro decks now read has the narrow cell, its lower select and word-line loads and pd2 as two 0.42 um fingers.

Before the hook-up, spice/gr_wires.sp (written by tools/gen_core.tcl) carried these figures as the wire loads of gr_core on the schematic array, in commit 3485bb5. A ground load there is the net's wiring less the couplings written out as capacitors between the nets, taken from a column away from the edges. The data-line adds 8 fF for the undrawn run from the array to the sense slice.

The benches now run the extracted array (the `layout` key for gr_array in signoff/gurnard_ram.toml), and gr_wires keeps only what lies outside the array, which is the 8 fF of each data-line run, the 16 fF of SAE and the 12 fF of each upper column supply's run to its bus. Every macro bench reaches gr_array through gr_core, so every one gets the same set. The exception is retention, which places gr_array alone with no wire loads of its own, so it gets the extracted wiring and nothing more. Note that a `--schematic` run then has no array wiring at all.

The extracted netlist is flat, so a net inside a cell is named xc0_0_q and not xc0_0.q. signoff passes the deck's probes through unchanged, and ngspice treats an `.ic` on a node that does not exist as a syntax error, which voids the run. The decks now start each cell through a behavioural source on its Q (start_values in tools/stimulus.tcl), which would make a node of a misspelt name instead of failing. A cell that did not get its start is then read wrong by every deck that reads a started word (isolation, access, energy, split, reset, retention and the bank), and so fails that row. The decks and measurements that name cell nodes (the .ic lines of every macro deck, the access gate probes of isolation and access, and the stored values of retention) use the flat names.

The macro figures below on the extracted array, taken before the hook-up, come from decks that `signoff sim` composed with that layout key and the reduced gr_wires, with the cell node names rewritten to the flat form in a copy under build/sim. ngspice ran that copy with signoff's start-up file, and meas/isolation.tcl and meas/access.tcl read the waveforms. All runs have no mismatch and are on the working tree with the timer started from CSB0 to CSB3.

| Row | Extracted array | Schematic array with the gr_wires above | Limit |
|---|---|---|---|
| isolation, ss | 26.46 mV, no read error, 513 s of CPU | 23.35 mV, no read error, 316 s of CPU | 50 mV |
| access, ss, -40 C | 8.68 ns, 240 s of CPU | 8.51 ns (1) | 12 ns |
| access, ss, 85 C | 8.92 ns, 228 s of CPU | 8.83 ns (1) | 12 ns |
| isolation, fs (2) | 30.77 mV, no read error, 258 s of CPU | not run | 50 mV |

(1) With an earlier gr_wires that had the couplings to the bit-lines but not those between the control nets, and before the reference select drivers were sized as select drivers, from `signoff sim signoff/gurnard_ram.toml access --corner ss --samples 0 -j 1`, 416 s of CPU for both temperatures.
(2) Composed from the isolation deck after it had dropped reltol=1e-4, so this run is at the default tolerance, and before the reference select drivers were resized. The ss runs are at reltol=1e-4.

On the extracted array the largest excursion is 26 mV below VPC on the bit-lines of the column next to a written one (bit-lines 1 and 9 while column 0 is written at 611 ns, and column 2 while column 1 is written). A run that also saved the selects shows the cause. It used an earlier copy of the deck, from before the reference select drivers were resized, and gave 26.45 mV at the same place. CSB0 falls from 1.62 V to 0 between 610.3 and 611.7 ns, and CSB1, which its decoder holds high, follows it down to 1.51 V through the 20 fF between their bus tracks. CSB1 then pulls bit-line 1 down through the 3.2 fF of its crossings, and it also lowers the gate of that bit-line's hold. VCS0 had already moved to 1.10 V before CSB0 fell and moved only 50 mV during the dip. In the read of column 1 at 1204 ns, CSB0 dips to 1.52 V as CSB1 falls, and bit-lines 0 and 2 dip 17 mV.

The 88 mV that the isolation row gave at ss before the array was drawn came from the 2.5 fF of bit-line to bit-line coupling in the old estimate. In that run, bit-lines 6 and 8 rose 88 mV while bit-line 7 was written to VDD beside them. The drawn lines couple by less than 0.04 fF, and with the extracted figures in gr_wires the same deck keeps those neighbours within 1 mV of VPC.

## Problems met

The first extraction with the reference select tracks failed isolation at ss with 57.2 mV on the extracted array. Bit-lines 4, 8 and 12 fell 57 mV about 4 ns after the clock edge of a read of column 1 in half A, when REFBB falls so that the half-B dummy gives the reference. These bit-lines sit beside the half-B dummy column of the slice to their left, where the REFBB track had nothing between it and them and coupled 0.68 fF. Bit-line 0, which has no dummy column to its left, fell only 18.6 mV in the same read. The VDD line on the column supply track of the dummy columns removed that coupling. In the next run, which also had the timer started from the selects, bit-lines 4, 8 and 12 fell 17.6 to 18.0 mV in that read, as bit-line 0 did, and the row gave 26.45 mV.

Two capacitors of gr_wires once had names that differ only in case (cDLA0 for the ground load and cdla0 for the coupling to REFAB), and ngspice stopped every macro deck with "device already exists". The couplings to the data-lines are now named crdla and crdlb.

Narrowing the select and supply lines to 0.14 um left the via1 cuts with only the 0.055 um metal2 enclosure of Magic's via contact on every side, and both DRC decks flagged every via (met2.5 in Magic, m2.5 in KLayout). A metal2 pad of 0.26 um by 0.32 um at each via gives the 0.085 um on two opposite sides.

The enable line of the column switch was cut back to its gate via, which also cut the link from the REF gate of each reference cell down to REFA or REFB, and LVS found eight reference cell gates on nets of their own. The top cell now draws that link in the dummy columns only.

In the narrow cell, the poly from the na gate to its contact pad joined the gate's end over only 0.14 um (Magic poly.1a), so the na gate sits 0.01 um higher than the contact spacing alone needs. The switch row took its pitch from the bounding box of gr_colsw, which the select pad widens by 0.02 um, and the switches overlapped their neighbours (nwell.2a, met1.2, met2.2). The box is now set to the pitch after the cell is placed. The kit deck found 0.375 um between the n+ implant of the reference cell's lower strip and that of the switch below it (nsdm.1, 0.38 um), so the strip moved up 0.01 um. With taps only in the dummy columns, Magic found the cells of slice 0 farther than 15 um from a tap (LU.2, LU.3), which the tap column at the left edge fixed. The drop of the column supply first ran 0.155 um from the enable line through the switch and coupled 7.8 fF to it, and stepping it left to x = 2.33 um took the sum of the 16 nets from 1005.4 to 978.8 fF.

## Not done

- Antenna rules are not run, and density rules are not judged for this cell.
- Wire resistance is not extracted, since the configuration keeps the default capacitance-only extraction.
- The cell is 4.10 um wide. The poly spacing between the gate ends of neighbouring columns of diffusion and the two cross-coupling strips set that width, and a narrower cell would need another arrangement of the gates.
- The figures under Loads in the macro are from the first layout. The macro rows on the present one are those of the README.
- The run of the upper column supplies from gr_wassist up the side of the array is not drawn. gr_wires estimates it.
