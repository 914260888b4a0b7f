# Bit-line isolation

Every unselected bit-line is held at VPC by its hold NMOS in gr_array (nfet_01v8_lvt 0.84/0.15, gate on the column's CSB, source on VPC), while its access gates are grounded through the cells' own NMOS. The isolation bench watches all 16 bit-lines through back-to-back accesses whose address, data and enable toggle every bit, and the specification allows 50 mV from VPC on any line that is not selected. The hold has only VDD - VPC of gate drive, and its source sits VPC above the substrate, so its threshold is raised by the body effect. That is least at slow NMOS, 1.62 V, -40 C with VPC at 0.84 V, where a standard-Vt device is near its threshold and cannot bring back a line that a write of 1 left at VDD within the next cycle. The hold is therefore a low-Vt device. Its dummy bit-line copies are low-Vt as well, so the dummy lines keep the load of a column. While its column is selected the hold's gate is at 0 V, so it is off, and on a line that a read or write pulls to ground it leaks as an lvt device with no gate drive. Any fast edge coupled onto a held line still shows at nearly its full capacitive share, because the hold restores the line over nanoseconds. The lower threshold has one cost. As CSB falls at the start of a write, the lvt hold turns off later and holds the selected line back towards VPC for a moment, so the written '1' flips about 0.6 ns later. In the write bench at fs, -40 C, VPC 0.84 V the slack of the '1' before the assist pulse ends went from 9.61 to 8.75 ns, and at ss from 16.55 to 15.87 ns, against the 5 ns of the row write_slack (design runs of ec06934 and 46d5a30, `signoff sim signoff/gurnard_ram.toml write --corner fs,ss --at temp=-40 --at vpc=0.84 --samples 0`).

## The failure with the estimated wire loads

With the estimated loads of gr_wires (2.5 fF between neighbouring bit-lines) the last CI run failed the row at the cold corners (83.3 to 95.3 mV) and passed it at tt (35.6 mV) and ff (22.3 mV). We reran it at ss (`signoff sim signoff/gurnard_ram.toml isolation --corner ss --samples 0 -j 1`, schematic, commit d5cf3a6) and got 87.9 mV, with every word read back right. A copy of that run's deck with the selects, column supplies, data-lines, word-lines and the write wait also saved (outside CI) shows the mechanism.

The largest excursions all come in the write cycles, about 9 ns after WLE rises, and they are coupled, not conducted. In the write of word 63 (row 15, select group 3, data 0011) WAIT falls at 309.0 ns and CSB3 falls at 310 ns. The selected bit-lines BL3 and BL7 then jump from 0.76 V to 1.56 V within 1 ns, and BL11 and BL15 fall to 0 V as fast. The reason is the write wait itself. The write driver has held each data-line at its rail for the whole wait, so the data-line dumps its charge onto the bit-line the moment the switch opens. Every neighbour of a selected line took the step through the 2.5 fF coupling: BL2, BL4, BL6 and BL8 rose by 50 to 87 mV, and BL10, BL12 and BL14 fell by 64 mV. BL6 then relaxed from 846 mV at 311.5 ns to 771 mV at 319.5 ns. Nothing conducted. CS and CSB of the other three groups stayed at their rails, and no unselected access gate rose above 0.05 mV. The reads kick the same way but less, because a cell discharges its line from 0.76 V to 0 V in about 2 ns, which moved the neighbours by 45 to 47 mV at ss.

The periphery could only have met the row with those loads by slowing the selected bit-line's edge to about twice the hold's time constant, some 8 ns at ss, and that time would come out of the write pulse.

## With the drawn array

The drawn array runs a select track and the neighbouring group's column supply between any two bit-lines, so its extracted loads have no bit-line to bit-line coupling. What couples onto a held line now is 1.01 fF from the column supply of the next group and 0.68 fF from REFBB onto BL4, BL8 and BL12. With the first extracted wire loads in the working tree the row passes without any change in gr_coldec, gr_wassist, gr_rowdec or gr_wdrv.

| Corner | Excursion (mV) | Worst case | Run |
|---|---|---|---|
| ss, 1.62 V, -40 C | 29.8 | read of word 21, REFBB falling onto BL8 | copy of the signoff deck with more nodes saved, measured with meas/isolation.tcl |
| sf, 1.62 V, -40 C | 7.5 | | `signoff sim signoff/gurnard_ram.toml isolation --corner sf --samples 0 -j 1` |
| fs, 1.62 V, -40 C | 17.9 | | `signoff sim signoff/gurnard_ram.toml isolation --corner fs --samples 0 -j 1` |
| tt, 1.8 V, 25 C | 5.0 | read of word 21, REFBB falling onto BL8 | copy of the ss deck above set to tt, measured with meas/isolation.tcl |

All four runs are on the schematic, with the working tree of commit d5cf3a6 holding the first extracted gr_wires (select 142 fF, no coupling between control lines) and the decks at reltol 1e-4. Every word read back right. At ss the REFBB step lands as -29.8 mV and is back within 6 ns. The column supply, restored at the end of the assist pulse (29 ns after WE at ss), lifts the next group's lines by 10.8 mV.

The extracted loads then changed again (select 98 fF for CSB0, 20 fF between neighbouring control tracks, 8.7 fF from each select to its own column supply, no reference select beside a bit-line), with select-sized reference select drivers in gr_coldec and the decks at the default tolerances. The row still passes on the schematic:

| Corner | Excursion (mV) | Largest unselected access gate (mV) | Bits read wrong | Run |
|---|---|---|---|---|
| ss, 1.62 V, -40 C | 20.0 | 0.13 | 1 (bit 3 of word 63) | `signoff sim signoff/gurnard_ram.toml isolation --corner ss --samples 0 -j 1` |
| sf, 1.62 V, -40 C | 21.0 | 154 | 0 | as above, `--corner sf` |
| fs, 1.62 V, -40 C | 28.5 | 0.25 | 0 | as above, `--corner fs` |
| tt, 1.8 V, 25 C | 6.4 | 64 | 2 (bits 2 and 3 of word 63) | as above, `--corner tt` |
| ff, 1.98 V, 85 C | 9.5 | 51 | 5 (in words 0, 42 and 21) | as above, `--corner ff` |

Two things in these runs are new and are not explained yet. Reads returned wrong bits at ss, tt and ff, which is a sense decision and not an isolation figure. At sf the access gates of the half-selected cells of the written column (cell 10 of column 1 in the write of row 5, for example) rise to 110 to 154 mV about 21 ns after WLE, which is when the column supply returns to VDD at the end of the assist pulse. Those gates are then held only through the pass PMOS from a grounded word-line, which cannot pull them below its threshold. The bench has no row on this figure, and the write bench's disturb row is where its effect on the stored data would show.

## Reads after the race and the gate rows

The isolation schedule now ends with eight more reads. A race between two accesses can open the old row on the new column, if the word-line falls late, or the new row on the old column, if the select rises late. For every back-to-back pair of the schedule the generator finds both words, skips those that the schedule uses itself, and starts each one opposite to the data of the first write that could reach it (words 3, 60, 61, 23, 22, 41, 20 and 1). Their reads at the end count in the errors figure, which the row isolation_errors holds at 0 at every corner.

meas/isolation.tcl now keeps two gate figures apart. ag_max_mv is the highest access gate outside the accessed column, where CSB is high and the gate is grounded through its own NMOS. ag_lift_mv is the highest gate of the other rows of the accessed column, which are held only through the pass PMOS from a low word-line. The rows isolation_gate (100 mV) and assist_gate_lift (200 mV) give each its limit with the reason beside it in the configuration. With gear at the default tolerances the deck at fs gives 36.9 mV of bit-line excursion, 0.33 mV on the grounded gates and 0.07 mV of lift, with every word read back right (doc/convergence.md). The lifts of 110 to 154 mV seen at sf in the earlier runs at the trapezoidal default are not seen at fs with gear. The CI run gives the figures at every corner.

## At VPC 0.84 V

The locked corners pair the slow NMOS corners (ss and fs) with VPC 0.76 V, so the rows isolation_high_vpc and isolation_errors_high_vpc run the isolation deck at ss and fs, 1.62 V, -40 C with VPC at 0.84 V. The runs below are design runs of `signoff sim` on the working tree of commit ec06934 with the lvt hold, on the extracted array, each with the corner and settings given. Every ngspice log is free of warnings, and every word read back right.

| Corner | VDD | Temperature | VPC | Resistors and capacitors | Excursion (mV) | Largest grounded access gate (mV) |
|---|---|---|---|---|---|---|
| ss | 1.62 V | -40 C | 0.84 V | high | 10.86 | 0.26 |
| fs | 1.62 V | -40 C | 0.84 V | typical | 10.03 | 0.34 |
| tt | 1.62 V | -40 C | 0.84 V | typical | 8.78 | 0.25 |
| ss_lowrc (bench/crossings.toml) | 1.62 V | -40 C | 0.84 V | low | 11.38 | 0.26 |

The commands were `signoff sim signoff/gurnard_ram.toml isolation --corner ss,fs --at temp=-40 --at vpc=0.84 --samples 0 -j 2`, the same with `--corner tt --at vdd=1.62`, and `signoff sim bench/crossings.toml isolation --corner ss_lowrc --at temp=-40 --at vpc=0.84 --samples 0 -j 1`. The CI run gives the figures at the locked corners.

