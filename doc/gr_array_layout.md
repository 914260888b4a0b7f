# gr_array layout

## Design

The cell array gr_array is drawn in Magic by layout/gr_array.tcl on the sky130A logic rules. It holds the circuit of spice/gr_array.sp. There are 16 x 16 gr_cell, and each column has its bit-line hold NMOS and its transmission-gate column switch. Each slice has two dummy bit-lines, one for half A and one for half B. Each dummy bit-line carries 15 idle access devices, a gr_ref reference cell, a hold and a switch.

The script draws four leaf cells once and places them as arrays.

| Cell | Contents | Placed |
|---|---|---|
| gr_cell | The 7T cell with its seven devices at the sizes of spice/gr_cell.sp, with a substrate and a well tap | 4 x 16 in each slice |
| gr_idle | One idle access device of a dummy bit-line, its gate and source at VSS | 1 x 15 in each dummy column |
| gr_refcell | The four series devices of gr_ref, with 1 um pull-downs as in spice/gr_ref.sp | row 0 of each dummy column |
| gr_colsw | Bit-line hold to VPC and the column switch | 24 x 1 under the columns |

The low and high threshold devices are painted as Magic's nfetlvt, pfetlvt and pfethvt types. Magic writes the LVTN and HVTP layers around them into the GDS. Bit-lines, column selects and column supplies run vertically on metal2. Word-lines and the VDD and VSS rails run horizontally on metal1, and the local wiring of each cell is on li1. Below the column periphery, the selects, column supplies, reference enables, VPC and the data-lines of each slice are buses on metal3. A VSS strap on metal2 runs down the left edge and a VDD strap down the right edge.

Each slice holds its four data columns and then the dummy bit-lines of halves A and B, so the array has 24 columns.

| Dimension | Value |
|---|---|
| Cell pitch | 7.65 um wide, 4.70 um tall |
| Dummy column pitch | 7.65 um |
| Column periphery | 3.80 um tall |
| Array | 24 columns (16 data, 8 dummy) by 16 rows |
| Outline | 187.2 um x 93.2 um, 17,447 um2 |

The cell is wider than the 3 um pitch that the wire estimate of spice/gr_wires.sp assumed. The long devices set the width, which are the 2 um pull-up of I1, the 1 um pull-down of I1 and the 1 um pull-up of I2, placed side by side.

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

The figures below come from `signoff run signoff/gr_array.toml -j 2` on the layout of the cell with the write fix (I1 pull-down L 0.8, I2 pull-up L 1.25, I2 pull-down 0.84/0.25), which passed in about 30 s. The extracted netlist is also written by `signoff extract signoff/gr_array.toml gr_array`.

| Check | Result |
|---|---|
| DRC, Magic drc(full) | no violation |
| DRC, kit KLayout deck sky130A_mr.drc (FEOL, BEOL, off-grid) | no violation |
| LVS against spice/gr_array.sp | 2016 devices and 67 ports match |
| Extraction, capacitance with coupling | 3,479 fF of wiring capacitance, no resistors |

The row bitline_cap measures the capacitance of bit-line 5 on the extracted netlist with bench/gr_array_bl.sp. The column is deselected and all word-lines are low. The limit of 21 fF is the bit-line load that gr_core assumes, which is the devices of the column (6.34 fF at ss, from the same bench with `--schematic`) with 10 fF to ground and 2.5 fF to each neighbouring bit-line from spice/gr_wires.sp.

| Corner | Extracted | Schematic devices only | Limit |
|---|---|---|---|
| tt | 19.22 fF | 6.23 fF | 21 fF |
| ss | 19.40 fF | 6.34 fF | 21 fF |
| ff | 18.59 fF | 5.68 fF | 21 fF |

Of the 12.5 fF of drawn wiring on bit-line 5, 3.2 fF is to its own column select, which crosses under the bit-line on metal1 in every cell. Another 3.0 fF is to VSS and 1.8 fF to VDD. The coupling to the neighbouring bit-lines is below 0.1 fF, far less than the 2.5 fF each that the estimate assumed.

## Not done

- Antenna rules are not run, and density rules are not judged for this cell.
- The macro benches still run on the schematic array with the estimated wire loads. The extracted array is not yet hooked into them.
- Wire resistance is not extracted, since the configuration keeps the default capacitance-only extraction.
- The cell pitch is not minimised. Folding the long devices would narrow it.
