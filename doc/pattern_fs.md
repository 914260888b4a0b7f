# A skipped access in the checkerboard

On the narrow cell the checkerboard used to read one word wrong at one corner, and which word and corner depended on how the run started. In each case all four bits of the word are wrong, because the word's write did not reach it. The cause is the solver's: at a few rising clock edges it steps across the whole edge, and a flop of the sequencer then does not take the state its inputs ask for. At fs the falling-edge copy of the write toggle followed its input through, so the write never opened, and at ss the register of A0 kept its old value, so the write went to the next word.

| Run | Start of the deck | Wrong bits |
|---|---|---|
| CI run of f722399 | Q and QB of every cell set by .ic, direct Newton first | fs: 4, word 13 read 1111 for 0000; tt, ss, ff, sf and pattern_inverse 0 |
| CI run of a29bd62 (clean clone, empty HOME) | Q alone set by .ic, gmin stepping first | ss: 4, word 52 read 0000 for 1111; tt, ff, fs and pattern_inverse 0; the sf deck ran past its 90 minute time-out with up to four runs of ours beside the CI's eight |
| copy of the fs deck of a29bd62 run to 13.1 us | as a29bd62 | fs: 0, every split at sense enable 207 mV or more, word 13 at -250.6 mV |

## What the waveforms show

The fs deck of f722399 was copied and run to 8.1 us with the cells of word 13, the sequencer's CA0, CA1, RDEN and DLPRE, CSB0, CSB1, WL3, the column supplies of column 1, SAE and the data-lines of slice 0 saved (outside CI, no other change). The write of word 12 opens at 1.40 us as it should. In the next cycle, the write of word 13 at 1.50 us, CA0 and CA1 register 01, but DLPRE stays at 1.62 V and RDEN, WL3, CSB1 and the column supply of column 1 do not move, so no access opens. The cells keep the 1 that the deck starts them with, and the read at 8.0 us opens normally and reads 1111.

A second copy of the same deck, stopped at 1.56 us with `stop when`, saved the enable logic. The write enable is the XOR of a toggle flop clocked on the rising edge (write_toggle, sky130_fd_sc_hd__dfrtp_1) and its copy taken on the falling edge (write_follow, sky130_fd_sc_hd__dfrtn_1), so it is high from the rising to the falling edge of a write cycle.

| Edge | Steps across the clock edge | write_toggle | write_follow | Access |
|---|---|---|---|---|
| 1.40 us (word 12) | 10 to 50 ps, with a time point at the end of the clock source's 100 ps rise | 0 to 1 in 0.3 ns | stays 0 until the falling edge | opens |
| 1.50 us (word 13) | 170 ps, then 340 ps, with no time point at the end of the rise | 1 to 0.47 V in the first step, 0 in the second | 1.63 to 0.09 V in the second step | none |

In the long second step the falling-edge flop passed its new input straight through at the rising edge, so the XOR never rose. The clock node also overshot to 1.70 V in that step. At the edge that the solver resolved, 1.40 us, the same two flops did what the logic asks: write_toggle rose 0.3 ns after the clock while write_follow held. The routed sequencer also meets hold at both corners of the flow (doc/flow.md). So the failure comes from the step, not from the logic.

The ss deck of a29bd62, copied with the cells of word 52, the registered address and the enables saved (outside CI, no other change), fails the same way at another flop. The solver crosses the 5.40 us edge in steps of 164 and 327 ps. In that edge CA1 falls to 0 as the address asks, but CA0 stays at 1.62 V although A0 has been low for 50 ns, so the write opens on column 1 (CSB1 falls, CSB0 stays high) and writes 1111 into word 53 in place of word 52. Word 53 is written again with 0000 in the next cycle, and word 52 keeps the 0s that the deck starts it with. This is the address register that the ff deck missed with a 10 ns largest step (doc/pattern_tt.md).

The time points of the CI decks show where this can happen. A step longer than 120 ps across a rising clock edge, with no point at the end of the clock source's rise, occurs at edges 15, 19, 23, 27 and 31 at fs and at edges 15, 19, 23, 27, 28, 31 and 54 at ss (CI run of a29bd62), and at none at tt or ff. Edge 54 is the write of word 52, the word read wrong at ss. Edge 15 is the write of word 13, which the f722399 start lost at fs and the a29bd62 start came through. The clock is a PULSE source, and at those edges ngspice did not stop at the end of its rise, although it did at every other edge.

## The fix

Every deck that runs the clock now takes it from a PWL source with a corner at each end of every edge (tools/stimulus.tcl, clock_source). ngspice always stops at a PWL corner, so no step can cross an edge of the clock source.

In the CI run of aa49f27 (clean clone, empty HOME, one run of ours beside it for its first 13 minutes) and again in the CI run of e507d0a, every rising edge of the pattern decks at all five corners and of pattern_inverse at tt has time points at both ends of its 100 ps rise, and no step inside a rise is longer than 60 ps. All six decks read every word right.

The same revision also starts the cells through start_values in place of .ic (doc/ci_time.md), so that run tests both changes together. The words lost in the earlier runs were lost in steps across a clock edge, and the PWL corners now rule such a step out.

The sequencer's kit cells still carry no junction areas (signoff/pending, seq_junctions), which leaves its flops' internal nodes lighter than in silicon.
