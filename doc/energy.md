# Access energy by block

The specification allows 4 pJ for the costliest access at tt, 1.8 V, 25 C, counting the energy drawn from VDD and VPC together, where charge that flows back into VPC is not credited. The energy bench runs three accesses in which every address bit and WEN toggle: a read of 0000 after 1111, a write of 1111 over 0000 and a read of 1111 after 0000. The write is the costliest.

## How the shares are measured

The shares come from a copy of the deck that `signoff sim signoff/gurnard_ram.toml energy --corner tt --samples 0 -j 1` builds, in which the sequencer and every block of gr_core take VDD, and VPC where they use it, through a zero-volt source of their own. The decoupling capacitors stay on the common nodes. A block's share from VDD is the integral of VDD times its source current over the 100 ns after the clock edge of the access, and its share from VPC counts only the charge it draws. Note that the VPC shares do not add up to the bench figure, because the column supply and the bit-lines return charge into VPC while the sense slices draw it, and the bench nets the two at each time step. The copy's totals are within 0.01 pJ of the bench's own figures. These runs are outside CI.

## Estimated wire loads

Schematic, commit d5cf3a6 with its estimated gr_wires. The bench gives 4.31 pJ for the write and 3.56 and 3.41 pJ for the reads, as in CI.

| Block | Read 0000 after 1111, VDD (pJ) | VPC (pJ) | Write 1111 over 0000, VDD (pJ) | VPC (pJ) | Read 1111 after 0000, VDD (pJ) | VPC (pJ) |
|---|---|---|---|---|---|---|
| gr_seq | 0.91 | | 1.24 | | 0.77 | |
| gr_rowdec | 0.25 | | 0.24 | | 0.27 | |
| gr_coldec | 0.64 | | 0.68 | | 0.65 | |
| gr_wassist | 0.00 | 0.01 | 1.55 | 0.11 | 0.00 | 0.01 |
| gr_array | 0.00 | 0.10 | 0.11 | 0.03 | 0.13 | 0.06 |
| gr_timer | 0.36 | | 0.00 | | 0.36 | |
| gr_sense, four slices | 0.92 | 0.63 | 0.03 | 0.48 | 1.05 | 0.35 |
| gr_wdrv, four slices | 0.03 | | 0.45 | | 0.03 | |
| Bench figure (VDD, VPC) | 3.11 | 0.45 | 4.30 | 0.01 | 3.26 | 0.16 |

## Extracted wire loads of the drawn array

Schematic, working tree of commit d5cf3a6 holding the extracted gr_wires (select 98 fF for CSB0, column supply 44 fF, data-lines 14.1 and 11.6 fF, bus coupling between control tracks), the timer started from the selects, the select-sized reference select drivers in gr_coldec and the decks at the default tolerances. The bench (`signoff sim signoff/gurnard_ram.toml energy --corner tt --samples 0 -j 1`) gives 5.27 pJ for the write and 4.97 and 4.80 pJ for the reads. The shares below come from a copy in which only VDD is split, because the copy with VPC split as well stalled near 10 ns at the default tolerances. Its VDD totals are within 0.03 pJ of the bench.

| Block | Read 0000 after 1111, VDD (pJ) | Write 1111 over 0000, VDD (pJ) | Read 1111 after 0000, VDD (pJ) |
|---|---|---|---|
| gr_seq | 0.94 | 1.29 | 0.78 |
| gr_rowdec | 0.35 | 0.34 | 0.37 |
| gr_coldec | 1.73 | 1.20 | 1.69 |
| gr_wassist | 0.00 | 1.63 | 0.02 |
| gr_array | 0.00 | 0.11 | 0.23 |
| gr_timer | 0.35 | 0.02 | 0.35 |
| gr_sense, four slices | 0.94 | 0.03 | 1.06 |
| gr_wdrv, four slices | 0.04 | 0.59 | 0.04 |
| Bench figure, VDD | 4.35 | 5.22 | 4.52 |
| Bench figure, VPC | 0.60 | 0.08 | 0.25 |

## Where the write goes

Most of gr_wassist's share is the column supply coming back to VDD at the end of the assist pulse. With the estimated loads that step alone took 1.26 pJ, between 18 and 30 ns after the clock edge, and the re-arm of the pulse timer and the supply switch drivers took another 0.23 pJ when WE fell. The charge behind the first figure is about 0.7 pC for a 1.0 V step, so the supply carries about 0.7 pF. Only 45 fF of that is wire. The rest is the QB nodes of the 60 half-selected cells that hold '0': each QB follows the column supply down through I2's lvt pull-up, which is on while Q is low, and each carries the gates of I1, whose 0.42/2 pull-up is most of it. The energy therefore follows the depth of the drop, not the length of the pulse, and gr_array's own share is only 0.11 pJ.

gr_coldec's share is the select net of the accessed group, its complement and, on reads, the reference select and reference enable of the idle half. With the extracted loads each of these swings about 0.1 to 0.25 pF rail to rail once per access, and the select alone carries 64 cells' access gate devices besides its wire. gr_wdrv's share is the four data-lines and bit-lines driven from VPC to VDD and the gates of the drivers.

## What would bring the write under 4 pJ

Nothing in gr_coldec, gr_wassist, gr_rowdec or gr_wdrv was changed for energy, because no change there that keeps the write rows comes near the gap. With the estimated loads the write needs 0.31 pJ less, and with the extracted loads 1.27 pJ less, while these four blocks draw 3.76 pJ of the 5.30 pJ write. The candidates, with the saving estimated from the tables above and none of them built:

| Change | Saving at tt (pJ) | Cost |
|---|---|---|
| Pulse timer of gr_wassist on a short WE switch below a long starve device whose gate is at VDD, with a smaller capacitor | about 0.1 (0.16 of WE gate load in gr_seq's share, less the starve device's channel) | the pulse must be retuned at every corner, and the write rows rerun with 40 samples |
| Shallower column supply drop at tt and ff only | up to 0.5 for a 0.6 V drop in place of 1.0 V | no circuit here sets the depth by corner; the write at fs and ss, -40 C needs the full drop |
| Shorter I1 pull-up in gr_cell | in proportion to its gate area, most of the 0.7 pF | the hold of a '0' on the written column, which set its 2 um length |
| Column supply split by rows | in proportion to the cells left out | a change of gr_array and its layout |

The reads with the extracted loads (4.97 and 4.80 pJ) are over the limit as well, and gr_coldec's part of them is the charge of those select and reference nets.
