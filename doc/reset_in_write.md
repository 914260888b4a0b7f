# Reset during a write

## Design

RSTN is the asynchronous active-low reset of the sequencer gr_seq. It clears the toggle flops of the access enables and also masks their XORs, so WLE, CSE and WE fall as soon as RSTN falls, whatever the clock is doing. The address and data registers have no reset and keep the open row and column selected while the enables close. A reset that lands inside a write may therefore leave the word being written at its old value, at its new value or in between, but every other word must keep its value.

## Bench

bench/reset.sp is written by tools/gen_reset.tcl. It holds the sequencer through d_cosim, the gr_core schematic with its wires, pins driven through kit buffers and outputs loaded by a kit flop and 20 fF, as the pattern deck does. Every cell starts from `.ic` on Q and QB in a checkerboard over the physical array, so no word is written through the pins before the test. After a reset cycle the deck makes three writes, each with every bit opposite to its preset value. RSTN falls a set delay after the write's clock edge at the pin sources and rises 10 ns later, and each write is followed by a normal read of the same word. The run covers 800 ns at the macro decks' `reltol=1e-4`.

| Write | Clock edge | RSTN low | Word | Row, column | Old | New |
|---|---|---|---|---|---|---|
| 1 | 200 ns | 203 to 213 ns | 21 | 5, 1 | 0000 | 1111 |
| 2 | 400 ns | 405 to 415 ns | 38 | 9, 2 | 1111 | 0000 |
| 3 | 600 ns | 608 to 618 ns | 55 | 13, 3 | 0000 | 1111 |

The control block samples Q - QB of the cells at two times for each write. The written word is sampled 5 ns before the next clock edge, and a bit counts as new or old once Q - QB passes half the supply towards that value. The 63 other words are sampled 5 ns before the clock edge after the read. Each of their cells is signed by its preset value, except for the words written earlier, which are signed by the value they held after their own read. A cell with a negative signed Q - QB has flipped.

| Figure | Meaning |
|---|---|
| `reset_flips` | Flipped cells outside the word being written, summed over the three writes |
| `reset_worst_margin_mv` | Smallest signed Q - QB of those cells, in mV |
| `reset_Nns_flips`, `reset_Nns_worst_margin_mv` | The same for the write whose reset falls N ns after its edge |
| `reset_Nns_written_new_bits`, `reset_Nns_written_old_bits` | Bits of that write's word at the new and at the old value, for the record |

The log also states in words whether each written word ended at its old value, its new value or undefined.

## Results

At fs, 1.62 V, -40 C no cell outside the word being written changed, and every checked cell was back at full swing when it was sampled. The resets at 3 and 5 ns left their words at the old value, and the reset at 8 ns came after the new value had been written. No delay left a word undefined, so the write completes between 5 and 8 ns after the clock edge.

| Reset after the edge | Word | Written word ended at | Flips | Worst margin (mV) |
|---|---|---|---|---|
| 3 ns | 21 | old, 4 bits | 0 | 1620 |
| 5 ns | 38 | old, 4 bits | 0 | 1620 |
| 8 ns | 55 | new, 4 bits | 0 | 1620 |

The run printed `reset_flips = 0` and `reset_worst_margin_mv = 1620`. The margin is sampled once the macro is idle, so it shows only that no cell was left part-way. The swing of a cell while the write is cut short is not measured here, and the write bench covers the disturb of the written column.

At tt, 1.8 V, 25 C the outcome was the same. No cell outside the written word changed, the worst margin was 1800 mV, the words of the 3 and 5 ns resets stayed at the old value and the word of the 8 ns reset took the new one.

## Runs

The figures come from the schematic netlists of the commit this note was added in, with the sequencer in Icarus through d_cosim. The fs run was

    signoff sim signoff/reset_trial.toml reset --corner fs -j 1 --out build/sim/reset_fs

where signoff/reset_trial.toml was a copy of signoff/gurnard_ram.toml with a `[[bench]]` entry for bench/reset.sp added, and was removed after the run. Its log, build/sim/reset_fs/spec/reset/fs/run.log, holds no warning, no failed measure and no timestep message. The run used 260 s of user time and 181 s of system time on one core, 9 minutes 46 s of wall time, and up to 1.7 GB of memory. The machine was shared with other simulations and short of memory at the time, which inflated the system time. The user time alone is above the 3 minutes aimed for.

The tt run used the same command with `--corner tt --out build/sim/reset_tt`, started from an export of the same commit, and its log is also clean. It took 246 s of user time, 3 s of system time and 4 minutes 12 s of wall time.

Most of that time goes into the operating point, which ngspice reaches through gmin stepping with 512 nodes held by `.ic`. A copy of the tt run's deck stopped after 1 ns used 172 s of user time, on the same loaded machine. A second copy that started from the cell values with `uic` had used 208 s without finishing when it was stopped, so that route was not followed further. The deck now starts its cells through start_values in place of .ic (doc/ci_time.md), and the run at fs took 79 s of wall time in the CI run of aa49f27, with eight runs sharing the cores.

The cell, the select wait and the assist changed after these runs. The CI run of commit 5a60474 (`bash .ci/run`, schematic) ran the same deck at fs on the final circuits: `reset_flips = 0`, with the words of the 3 and 5 ns resets at their old value and the word of the 8 ns reset at the new one. It took 3.9 minutes of wall time with the other cores busy.
