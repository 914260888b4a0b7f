# gr_array layout

## Design

The cell array gr_array is drawn in Magic by layout/gr_array.tcl on the sky130A logic rules. It holds the circuit of spice/gr_array.sp. There are 16 x 16 gr_cell, and each column has its bit-line hold NMOS and its transmission-gate column switch. Each slice has two dummy bit-lines, one for half A and one for half B. Each dummy bit-line carries 15 idle access devices, a gr_ref reference cell, a hold and a switch.

Each dummy bit-line has a reference select track beside it, REFAB in half A and REFBB in half B. These nets fall like a select when their dummy gives the reference, because they drive the dummy's switch PMOS and hold. The track is drawn exactly as the column select runs beside a bit-line: a metal1 run under the bit-line in every row, a via, and a metal2 track 1.93 um from the bit-line over the whole column height. A select that falls then kicks the selected bit-line and its reference by nearly the same charge.

A dummy column has no column supply, so a VDD line on metal2 takes the column supply's track on its right. Without it the reference select of the half-B column coupled 0.68 fF into the first bit-line of the next slice, 5.2 um away with nothing between them, and the extracted macro showed that kick (see Loads in the macro below).

The script draws four leaf cells once and places them as arrays.

| Cell | Contents | Placed |
|---|---|---|
| gr_cell | The 7T cell with its seven devices at the sizes of spice/gr_cell.sp, with a substrate and a well tap | 4 x 16 in each slice |
| gr_idle | One idle access device of a dummy bit-line, its gate and source at VSS, the reference select run and the VDD line | 1 x 15 in each dummy column |
| gr_refcell | The four series devices of gr_ref, with 1 um pull-downs as in spice/gr_ref.sp, the reference select run and the VDD line | row 0 of each dummy column |
| gr_colsw | Bit-line hold to VPC and the column switch | 24 x 1 under the columns |

The low and high threshold devices are painted as Magic's nfetlvt, pfetlvt and pfethvt types. Magic writes the LVTN and HVTP layers around them into the GDS. Bit-lines, column selects, reference selects and column supplies run vertically on metal2. The select run is one procedure (select_run) for all three leaf cells, and its track position is the single value select_x. In gr_refcell the metal1 part sits 0.05 um higher to clear the REF via. Word-lines and the VDD and VSS rails run horizontally on metal1, and the local wiring of each cell is on li1. Below the column periphery, the selects, column supplies, reference enables, VPC and the data-lines of each slice are buses on metal3. A VSS strap on metal2 runs down the left edge and a VDD strap down the right edge.

Each slice holds its four data columns and then the dummy bit-lines of halves A and B, so the array has 24 columns.

| Dimension | Value |
|---|---|
| Cell pitch | 7.65 um wide, 4.70 um tall |
| Dummy column pitch | 7.65 um |
| Column periphery | 3.80 um tall |
| Array | 24 columns (16 data, 8 dummy) by 16 rows |
| Outline | 187.2 um x 93.2 um, 17,447 um2 |

The cell is wider than the 3 um pitch that the first wire estimate assumed. The long devices set the width, which are the 2 um pull-up of I1, the 1 um pull-down of I1 and the 1 um pull-up of I2, placed side by side.

## Ports

Every port is labelled on metal in the top cell, in the port order of spice/gr_array.sp.

| Ports | Layer | Place |
|---|---|---|
| WL0 to WL15 | metal1 | left edge of each row |
| BL0 to BL15, DBA0 to DBA3, DBB0 to DBB3 | metal2 | top edge of each column |
| CSB0 to CSB3, CS0 to CS3, VCS0 to VCS3, REFA, REFB, REFAB, REFBB, VPC | metal3 | left end of each bus |
| DLA0 to DLA3, DLB0 to DLB3 | metal3 | left end of each slice's data-line bus |
| VDD | metal2 | right strap |
| VSS | metal2 | left strap |

## Running

`make array-layout` runs the script in Magic and writes build/layout/gr_array.gds and the .mag files of the top cell and the leaf cells. It takes under a second. `make array-picture` draws doc/gr_array_layout.png from the GDS with KLayout in batch (layout/gr_array_png.py). `signoff run signoff/gr_array.toml` then judges the GDS, and `make signoff-run` builds the layout before it runs the configurations.

![gr_array](gr_array_layout.png)

## Results

The figures below come from `signoff run signoff/gr_array.toml -j 1` on the working tree with the reference select tracks and the VDD lines, which passed in 62 s including the planted fault. The extracted netlist is also written by `signoff extract signoff/gr_array.toml gr_array`.

| Check | Result |
|---|---|
| DRC, Magic drc(full) | no violation |
| DRC, kit KLayout deck sky130A_mr.drc (FEOL, BEOL, off-grid) | no violation |
| LVS against spice/gr_array.sp | 2016 devices and 67 ports match |
| Extraction, capacitance with coupling | 3,623 fF of wiring capacitance, no resistors |
| Planted fault (select track at 0.14 um) | caught by bitline_cap, 23.84 to 24.65 fF |

The row bitline_cap measures the capacitance of bit-line 5 on the extracted netlist with bench/gr_array_bl.sp. The column is deselected and all word-lines are low. The limit of 21 fF is the bit-line load that gr_core assumed before the array was drawn, which is the devices of the column (6.34 fF at ss, from the same bench with `--schematic`) with 10 fF to ground and 2.5 fF to each neighbouring bit-line.

| Corner | Extracted | Schematic devices only | Limit |
|---|---|---|---|
| tt | 19.22 fF | 6.23 fF | 21 fF |
| ss | 19.40 fF | 6.34 fF | 21 fF |
| ff | 18.59 fF | 5.68 fF | 21 fF |

The planted fault tests/cases/fault_select_spacing.patch sets select_x so that every select track sits 0.14 um from its bit-line, the metal2 minimum. On a patched copy of the project, `signoff run signoff/gr_array.toml --only drc,lvs` passes, so only the bit-line load shows it.

## Coupling

The selects and column supplies swing the full supply, so their coupling to the bit-lines is listed per pair. These figures come from the extraction of the working tree (`signoff extract signoff/gr_array.toml gr_array`), summed over every capacitor between the two nets. Column k of a slice is bit-line 4s + k.

| Aggressor | Victim | Coupling |
|---|---|---|
| CSBk | its own bit-line, in each slice | 3.21 to 3.22 fF |
| VCSk, k = 0 to 2 | bit-line of column k + 1 | 1.01 fF |
| VCS3 | DBAs, the next line to the right | 1.01 fF |
| REFAB | every DBA | 3.05 fF (0.12 fF before the track) |
| REFBB | every DBB | 3.05 fF (0.12 fF before the track) |
| REFAB, REFBB | any other bit-line or dummy bit-line | under 0.01 fF (0.68 fF into DBB and bit-lines 4, 8, 12 without the VDD line) |
| CSBk or VCSk | any other bit-line or dummy bit-line | under 0.01 fF |
| Bit-line | neighbouring bit-line | under 0.04 fF |

The select couples mostly through its metal1 run under the bit-line in every cell. The reference select now gives its dummy bit-line 3.05 fF, which is 95% of what the select gives its bit-line. Where the other 0.17 fF comes from has not been traced.

The control nets also couple to each other, mostly along the metal3 buses below the periphery, where neighbouring tracks run the width of the array 0.3 um apart. The bus order is CSB0 to CSB3, CS0 to CS3, VCS0 to VCS3, REFA, REFB, REFAB, REFBB, VPC and the data-lines.

| Net | Net | Coupling |
|---|---|---|
| Any bus track | the next track in bus order | 19.7 to 20.1 fF |
| CSBk | VCSk | 8.7 fF |
| CSBk | CSk | 1.9 to 2.6 fF |
| REFA, REFB | REFAB, REFBB | 5.9, 6.2 fF |
| REFAB, REFBB | each DLA, each DLB | 1.25, 1.29 fF |
| DLAs | DLBs, same slice | 4.4 fF |

Whole wiring capacitance per net, from the same extraction:

| Net | Wiring |
|---|---|
| Bit-line | 12.43 to 12.53 fF |
| Dummy bit-line | 11.75 to 11.77 fF |
| Word-line | 36.0 to 36.8 fF |
| CSB0 to CSB3 | 142.0 to 155.4 fF |
| CS0 to CS3 | 50.8 to 51.7 fF |
| VCS0 to VCS3 | 95.8 to 96.5 fF |
| REFA, REFB | 58.2, 58.6 fF |
| REFAB, REFBB | 131.5, 132.2 fF |
| DLA, DLB (inside the array) | 19.7, 17.3 fF |

The selects carry about three times the 45 fF that the plan assumed. Of the 153.8 fF on CSB1, 40.4 fF is to the other selects, 42.5 fF to VSS and VDD, 14.3 fF to the word-lines and 12.9 fF to its four bit-lines.

## Loads in the macro

Before the hook-up, spice/gr_wires.sp (written by tools/gen_core.tcl) carried these figures as the wire loads of gr_core on the schematic array, in commit 3485bb5. A ground load there is the net's wiring less the couplings written out as capacitors between the nets, taken from a column away from the edges. The data-line adds 8 fF for the undrawn run from the array to the sense slice.

The benches now run the extracted array (the `layout` key for gr_array in signoff/gurnard_ram.toml), and gr_wires keeps only what lies outside the array, which is the 8 fF of each data-line run and the 16 fF of SAE. Every macro bench reaches gr_array through gr_core, so every one gets the same set. The exception is retention, which places gr_array alone with no wire loads of its own, so it gets the extracted wiring and nothing more. Note that a `--schematic` run then has no array wiring at all.

The extracted netlist is flat, so a net inside a cell is named xc0_0_q and not xc0_0.q. signoff passes the deck's probes through unchanged, and ngspice treats an `.ic` on a node that does not exist as a syntax error, which voids the run. The decks and measurements that name cell nodes (the .ic lines of every macro deck, the access gate probes of isolation and access, and the stored values of retention) use the flat names.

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

The first extraction with the reference select tracks failed isolation at ss with 57.2 mV on the extracted array. Bit-lines 4, 8 and 12 fell 57 mV about 4 ns after the clock edge of a read of column 1 in half A, when REFBB falls so that the half-B dummy gives the reference. These bit-lines sit beside the half-B dummy column of the slice to their left, where the REFBB track had nothing between it and them and coupled 0.68 fF. Bit-line 0, which has no dummy column to its left, fell only 18.6 mV in the same read. The VDD line on the column supply track of the dummy columns removed that coupling (now under 0.01 fF). In the next run, which also had the timer started from the selects, bit-lines 4, 8 and 12 fell 17.6 to 18.0 mV in that read, as bit-line 0 did, and the row gave 26.45 mV.

Two capacitors of gr_wires once had names that differ only in case (cDLA0 for the ground load and cdla0 for the coupling to REFAB), and ngspice stopped every macro deck with "device already exists". The couplings to the data-lines are now named crdla and crdlb.

## Not done

- Antenna rules are not run, and density rules are not judged for this cell.
- Wire resistance is not extracted, since the configuration keeps the default capacitance-only extraction.
- The cell pitch is not minimised. Folding the long devices would narrow it.
