# Half-selected '0' cells lost at tt on the extracted array

Once the macro benches ran the extracted gr_array, the checkerboard read back with 0 errors at ss, ff, sf and fs and failed at tt. Words 7, 15 and 23 read 1111 where 0000 was written, and the inverse checkerboard lost 24 bits at tt in the same way (CI run of commit e4d27de). The loss was the solver's, not the circuit's.

## What the waveforms show

We cut the pattern deck of commit 2b5cec4 at 3.0 us and saved the three lost cells of column 3 in slice 0 (rows 1, 3 and 5) with their access gates, CSB3 and VCS3. The deck ran once with the trapezoidal rule, as the decks did before, and once with `method=gear`, both at the default tolerances with a 10 ns largest step (`signoff sim` on a scratch configuration that includes signoff/gurnard_ram.toml, tt, extracted array).

During the write of 1111 into word 27 (row 6, column 3) VCS3 sits at VPC (0.80 V) and each half-selected '0' of the column has QB at 0.80 V through I2's lvt pull-up, with Q at 2 mV. Its access gate sits at -36 mV, because CSB3 is low and the pass PMOS holds it from a grounded word-line. With the trapezoidal rule ngspice then takes one step of 3.15 ns, from 2915.15 to 2918.30 ns, at the end of which Q of all three cells stands at 0.673 V and QB at 0.150 V. Nothing in the circuit moved in that step (VCS3 0.800 V, CSB3 0 V, the gates near 0 V), and by 2921.5 ns the cells hold '1'. With gear the solver steps through the same interval in 1.3 to 2.8 ns steps, Q stays below 2 mV, and when VCS3 returns to VDD at the end of the pulse Q rises to 60 mV and falls back. Every cell ends with its '0'.

| Step control | Step across 2915 ns | Q of the three cells after it | Cells at 3.0 us |
|---|---|---|---|
| trapezoidal, 10 ns largest step | 3.15 ns | 0.673 V | '1' (lost) |
| gear, 10 ns largest step | 1.3 to 2.8 ns | 0.002 V | '0' (kept) |

A storage node carries a few fF and less charge than the charge tolerance (1e-14 C), so it never limits the step, and at the new time point Newton's method settled on the other stable state of the cell. Such a state needs no drive from the circuit, which is why an earlier write of the same column came through.

## Fix

Every deck that tools/gen_decks.tcl writes, and the reset and write benches, now run with `.options method=gear`. The convergence runs in doc/convergence.md show each macro deck's figures unchanged when the tolerances are tightened tenfold.

## The sequencer at ff with a 10 ns step

With gear and the 10 ns largest step the pattern deck then read 12 bits wrong at ff (CI run of commit 43c031f): words 13, 21 and 29, all in column 1, read 1111 where 0000 was written. A copy cut at 1.6 us with the sequencer's outputs and the column nets saved (`signoff sim` on a scratch configuration, ff, extracted array) shows that the write of word 13 at 1.5 us went to column 0. A0 had been high at the sequencer's input for 50 ns, but its registered copy CA0 stayed low through the clock edge, so WS0 rose in place of WS1 and the select of column 0 opened. The same copy with a 1 ns largest step registered CA0 high within 1 ns of the edge and wrote word 13 into column 1. The master latch of a kit flop holds a few fF, below the charge tolerance like a cell, so a long step let it settle in its old state although its input was driven.

The pattern decks therefore take the 2 ns largest step of the other macro decks, under which the isolation deck, which toggles every address bit between accesses, has read every word right at every corner.

With the 2 ns step the pattern deck at ff reads every word right (`signoff sim signoff/gurnard_ram.toml pattern --corner ff --samples 0 -j 1` on commit 20bf182, extracted array, 37 minutes of wall time with six runs on eight cores, no warning in its log).
