# Half-selected '0' cells lost at tt on the extracted array

Once the macro benches ran the extracted gr_array, the checkerboard read back with 0 errors at ss, ff, sf and fs, and failed at tt. Words 7, 15 and 23 read 1111 where 0000 was written, and the inverse checkerboard lost 24 bits at tt in the same way (CI run of commit e4d27de, `bash .ci/run` on a clean clone).

## What the waveforms show

A copy of the tt pattern deck run to 2.95 us, with the cells of column 3 and the column's nets saved (outside CI), shows that the writes themselves are good. Word 7 is written at 0.9 us and its cells reach Q = 0 and QB = 1.8 V by 0.93 us. The stored '0's of column 3 (rows 1, 3 and 5 in every slice) are lost together at 2.919 us, during the write of 1111 into word 27 (row 6, column 3), the third write of a '1' into that column since word 7 was written.

In that write the column supply VCS3 sits at VPC (0.80 V) from 4 to 19 ns after the clock, and QB of each half-selected '0' follows it down to 0.80 V through I2's lvt pull-up. Its access gate stays between -0.04 and 0 V, so nothing enters through the access device. About 15 ns after the clock, still inside the assist pulse, Q of those cells starts to rise and QB falls, and by 22 ns they hold '1'. In the write of word 19 (row 4), 800 ns earlier, the same cells spent the same 15 ns with QB at 0.80 V and kept their '0'. The difference between the two writes that would explain this was not found. The same deck on the schematic array of commit 3485bb5 (schematic cells with the extracted wire loads in gr_wires, run to 3.0 us outside CI) keeps those '0's through the write of word 27, so the loss comes with the extracted array itself. Its couplings inside the cell are the first suspect, because QB of a written cell was kicked to -0.23 V when its select fell, which no schematic cell sees.

## State

Rows pattern and pattern_inverse stand in signoff/pending with this case. The write bench (rows write, write_hold, write_disturb) passes at every corner on schematic cells, so it does not reproduce the failure. The next step is a write bench on the extracted column, with repeated writes of '1' into a column whose other cells hold '0' at tt.
