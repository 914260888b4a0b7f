# Pattern at fs on the narrow cell

The CI run of commit f722399 read one word wrong in the checkerboard at fs (1.62 V, -40 C, VPC 0.76 V). Word 13 (row 3, column 1 of each slice) read 1111 where 0000 had been written, in all four slices at once. Every other word read right, and the other four corners and pattern_inverse at tt read 0 errors in the same run. The first layout read 0 errors at fs in the CI runs of 5557edb and a9e2e0e.

The read of word 13 comes two cycles after the idle cycle of the deck and directly after the read of word 12 (1111), so it is a read of 0000 after 1111, the costliest access of the energy bench. The outputs stayed at 1.62 V through it (pattern.txt of the CI run).

## What was run

A copy of the CI deck at fs that also saves Q and QB of the four cells of word 13, the lower column supply VCSL1, CSB1, WL3 and WE, stopped at 1.8 us. The write of word 13 opens at 1.50 us, VCSL1 falls to 0.75 V, and Q of all four cells falls to 0 by 1.512 us. QB reaches 1.62 V by 1.532 us, and all four hold 0 to the end of the run, through the writes of words 14 to 16.

The same copy run to 8.1 us, which would show whether the 0s are lost in the later writes of the lower half of column 1 or whether the read decides 1, did not finish before the session ended. So the cause is not found, and the row stands in signoff/pending.

## Next

Rerun the copy to 8.1 us with SAE, the data-lines and the reference select saved. If the cells still hold 0 at 7.95 us, compare the split at SAE with the split bench at fs, -40 C (154.7 mV at tail-on, design run), because the read timer was halved in the same revision. If they have flipped, find the write that flipped them, since a half-selected 0 now sees a column supply of half the load.
