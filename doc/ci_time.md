# Run time of the macro decks

The whole-macro decks run gurnard_ram with the synthesised sequencer as kit-cell transistors and the extracted gr_array, about 3,000 MOS devices and 9,600 extracted capacitors, 18,655 circuit equations in all. They run with gear integration at the default tolerances and no step guard (doc/pattern_tt.md, doc/convergence.md). KLU is the solver in every deck, through the `[spice] options` key of the configuration.

## Where the time goes

We profiled the first microsecond of the pattern deck (nine cycles) at tt on one core with `.options acct` and `rusage all` (commit 3d25524, scratch copy outside CI).

| Item | Value |
|---|---|
| Operating point with the cells set by .ic | 35 s |
| Transient | 142 s for 1,433 time points (1,135 accepted, 298 rejected) |
| Newton iterations a time point | 5.2 |
| Device load, share of the transient | 75 % (107 s) |
| Matrix factor and solve | 21 s |

Of the 17,800 accepted points of a whole pattern run, 12,600 fall in the 5 ns after a clock edge, where the sequencer, the decoders and the selected lines switch. The idle part of each cycle costs little, so a larger largest step gains almost nothing, and the time follows the device count and the edges.

## The step guard

The decks used to carry a step guard, a dummy source with a corner every 100 ps from 3 to 11 ns after each read edge, because the trapezoidal rule stepped 0.4 ns through the StrongARM's regeneration and resolved it the wrong way. With gear it is no longer needed. Without it the pattern deck at tt read every word right, the access deck at ss, 85 C gave 8.65 ns with every word right (the case that had failed without the guard), and the isolation deck at ss read every word right (design runs on commit 2b5cec4 with the guard removed in a scratch copy). The guard added 21,000 time points to the pattern deck.

| Pattern deck at tt, extracted array | Accepted points | Wall time, six runs sharing eight cores |
|---|---|---|
| trapezoidal with the guard (CI run of e4d27de) | | 46.5 min, 12 bits wrong |
| gear with the guard | 39,000 | 55 min, 0 bits wrong |
| gear, no guard | 17,800 | 42.8 min, 0 bits wrong |

The two gear runs are from `signoff sim` on a scratch configuration that includes signoff/gurnard_ram.toml (commit 2b5cec4, outside CI).

## Other cuts

The split deck ends 30 ns after its last read edge, where it ran a whole idle cycle before, and takes the 2 ns largest step of the other macro decks. One run at ss, 85 C takes 70 s of CPU. The offset bench finds each sample's flip by successive approximation in 13 senses, 13 s a sample, where a ramp of 120 senses took 100 s. The kit-cell sequencer netlist carries only the kit cells that it uses, so the decks no longer load the whole cell library.

The earlier attempts, the d_cosim sequencer at the default trtol and the copies of the latch outputs onto 1 nF, are described in the history of this note. The first crossed back over a clock edge that Icarus had passed, and the second failed with "timestep too small".

## The whole CI against its hour

The landing CI run of commit 0a84434 took 4915 s on a clean machine. The landing run of a9e2e0e, which added the bank, model, logic and flow benches, took 6496 s. The sign-off is bound by CPU, not by its longest deck. Counted from one run of each deck alone (design runs of commit 0a84434, one core each) and the number of runs that the rows ask for, the gurnard_ram configuration needs about 600 minutes of CPU, which is 75 minutes on eight cores before any deck waits for another.

| Bench | Runs | CPU a run, alone | CPU in all |
|---|---|---|---|
| pattern, pattern_inverse | 6 | about 36 min (145 s for the first microsecond of 13.1) | about 215 min |
| write (40 samples at three settings and the nominal rows) | about 130 | 44 to 48 s | about 100 min |
| split (40 samples at two temperatures, and split_skewed) | 86 | 75 s | about 105 min |
| isolation | 5 | 10 to 17 min | about 60 min |
| offset | 120 | 13 s | 26 min |
| cell | 520 | 2.4 s | 21 min |
| access, energy, standby, retention, reset | 12 | 1 to 7 min | about 35 min |

Of a write run at ss, -40 C, 9 s go to reading and expanding the netlist, 11 s to the operating point and 31 s to the transient (`rusage all` on a copy of the signoff run's deck).

## The operating point on the narrow cell

The landing CI run of 11b6a65, the first on the narrow cell with the split column supplies, did not finish inside CI's 120 minutes. A clean profile (`rusage all` on copies of that revision's CI decks, outside CI, with four to seven other runs on the machine) showed where the extra time had gone. The transients cost about what they did on the first layout, but the operating points had grown to minutes.

| Deck | Operating point | Whole run |
|---|---|---|
| write, fs, -40 C, VPC 0.84 V, sample 1 | 219 iterations, about 115 s | 185 s |
| write, ss, -40 C | 188 iterations, about 58 s | 103 s |
| pattern, tt | 193 iterations, about 215 s | |
| pattern, fs | 215 iterations, about 360 s | |
| isolation, sf | | 1152 s |

An operating point iteration cost 0.3 to 1.7 s, against 14 to 22 ms for a transient one. ngspice clears the matrix row of each .ic node in every iteration by looking up every node of the circuit in it, so an iteration costs the number of held nodes times the 17,400 to 20,100 nodes of these circuits, and the decks held both Q and QB of all 256 cells. On the narrow cell the decks also needed gmin stepping or about 200 direct iterations to converge, where the first layout converged in a few dozen.

Two changes bring the operating points back to seconds or a few minutes:
- Every deck that solves an operating point holds only Q of each cell, and the cell's inverter sets QB. In every run below the operating point left all 256 cells complementary and at their set values.
- The macro decks and the split deck start with gmin stepping (`.options noopiter`). With the kit cells' latches and the sense latch in the circuit, direct Newton iteration spent its 100 iterations before gmin stepping began. The write deck keeps direct iteration, because it converged directly in 53 iterations with Q alone and took 104 s in place of 83 s with gmin stepping first.

| Deck, operating point and a 2 ps step | Q and QB held | Q held | Q held, gmin stepping first |
|---|---|---|---|
| pattern, tt | 243 s | 182 s | 63 s |
| pattern, fs | 375 s | 162 s | 122 s |
| isolation, sf | | | 307 s |
| access, ss, 85 C | | | 50 s |
| energy, tt | | | 101 s |
| write, fs, -40 C, VPC 0.84 V, sample 1, whole run | 185 s | 83 s | 104 s |
| split, ss, 85 C, sample 1, whole run | | 188 s (Q alone already) | 141 s |

The write figures of that sample were the same in each form to 0.01 mV (write margin 1619.97 mV, disturb 34.21 mV), and the write-1 slack moved by 0.3 ns with the starting state of the pulse timer.

## Starting values without .ic

Even with Q alone held, the operating point of a write sample still took most of its run. A copy of the write deck at ss, -40 C, VPC 0.84 V, sample 34, stopped after a 1 ps transient, spent 27 s in its operating point, 25.8 s of it loading the matrix, against 56 s of CPU for the whole sample with eight runs on the machine (`rusage all`, outside CI).

The decks that solve an operating point now start each Q through a behavioural current source, 1 mS times a PWL control that falls from 1 to 0 in the first picosecond, times Q minus its value (tools/stimulus.tcl, start_values). During the operating point this pulls Q to its value like a 1 kohm resistor, and from 1 ps on it carries no current, so every cell runs free as it did after .ic. The cell's own inverter sets QB, as before. The standby decks start from uic and keep .ic on both nodes, which costs nothing there.

| Deck (copies of signoff sim decks, outside CI) | With .ic on Q | With start_values |
|---|---|---|
| write, ss, -40 C, VPC 0.84 V, sample 34, to the end of the operating point | 31.3 s | 8.7 s |
| the same, whole run, two other runs on the machine | | 32.9 s |
| bank at tt, whole run (was uic with both nodes set) | | 317 s, 127 operating point iterations |

In the operating point of that write sample, every Q and QB came out within 2 nV of the .ic run, and only the idle sense latch of slice 2 settled the other way (its output is not read in that deck). The write margins of the whole run were the same to 0.01 mV, including the failing cell of column 12 (-1619.95 mV). The largest disturb of a held cell moved from 25.4 to 31.6 mV. Both peaks are the bump of a half-selected '0' at 229 ns, as the column supply returns, and the step sequence that samples that bump is not the same in the two runs. The limit is 200 mV.

The bank deck used to start from uic with both nodes of its 1024 cells set, because an operating point held by .ic on 1024 nodes did not converge in 26 minutes. It now solves its operating point with start_values. The first read, 200 ns after the start, then no longer carries part of the power-up: its energy at tt fell from 4.642 to 4.498 pJ, and the other accesses moved by 0.5 % or less (4.390, 4.305 and 4.082 pJ, design run outside CI).

## Huge pages

The kit's nfet_01v8 subcircuit holds 48 model cards, and ngspice expands them with every instance: 200 instances of nfet_01v8 in a bare deck took 150 MB more than one, about 0.75 MB a transistor. So a macro deck takes 2.1 GB and a bank deck 7.8 GB, and every Newton iteration walks a few thousand scattered model cards. With `GLIBC_TUNABLES=glibc.malloc.hugetlb=1`, glibc asks the kernel for transparent huge pages for that heap (the machine offers them on request). Two copies of the split deck at ss, 85 C, started together on the loaded machine, took 236 s without and 190 s with it, 180 s and 140 s of CPU, with the same 4274 iterations. `make signoff-run` therefore exports it to the sign-off.

Three other starts were tried and dropped:
- `.nodeset` in place of .ic is applied only until the first convergence, and took 28 s at isolation sf and 38 s at pattern fs. But the cells did not keep their values through gmin stepping: 236 and 172 of the 256 cells ended in the other state, some of them between the rails.
- `uic` with .ic on the cells, supplies, bit-lines, data-lines, selects, word-lines and column supplies skips the operating point (77 s for the write sample). But the periphery then powers up from 0 V inside the run. The bench's measure found word-line 5 falling through mid-rail in the first nanoseconds, so it had risen in the power-up, and a write bench must not see a word-line pulse before its first write.
- A largest step of 5 or 10 ns in place of 2 ns cut the transient iterations of the first 1.2 us of the pattern deck at tt by 6 and 8 %, which is not worth reopening the convergence record (doc/convergence.md).

## The CI run of a29bd62

This run is `bash .ci/run` on a clean clone of commit a29bd62 (Q alone held by .ic, gmin stepping first, no huge pages), with up to four runs of ours on the machine beside the CI's eight.

| Stage | Wall time |
|---|---|
| make all, the Icarus benches, tcltest and the gr_array sign-off | 4.8 min |
| gr_bank sign-off, three runs on two cores | 20.7 min |
| pattern decks at tt, ff, fs and ss, pattern_inverse | 61, 61, 65, 71 and 65 min |
| pattern deck at sf | past its 90 minute time-out |
| isolation at tt, ss, ff, sf and fs | 12.5, 13.6, 9.9, 16.4 and 13.1 min |
| split, one sample | 3.1 min on average over 80 |
| offset, one sample | 0.65 min on average over 40 |
| write, one sample | about 2.4 min |

The run took 11751 s in all, of which the spec group of gurnard_ram took 9795 s and its three planted faults 666 s at the end. The whole sign-off of gurnard_ram needs about 1,100 minutes of run time at that load, so eight cores take well over an hour and a half for it, and CI's 120 minutes are not enough without the huge pages and without the machine to itself.

## The CI run of aa49f27

This run is `bash .ci/run` on a clean clone of commit aa49f27, with an empty HOME and shared/ beside it. It is the first with the cells started through start_values, the bank deck started from its operating point, the PWL clock, and gr_array and the bank signed off side by side. One design run of ours, the pattern deck at sf, shared the machine for the run's first 13 minutes. It took 3953 s.

| Stage | Wall time |
|---|---|
| make all, the Icarus benches and tcltest | 0.4 min |
| gr_array and gr_bank side by side (the bank's access runs 5.9 and 6.7 min, its standby run 1.1 min) | 7.1 min |
| spec group of gurnard_ram | 56.4 min |
| its three planted faults | 2.4 min |

| Bench | Runs | Wall time a run, eight runs sharing the cores |
|---|---|---|
| pattern at tt, ss, ff, fs and sf, pattern_inverse | 6 | 31, 34, 28, 33 and 43 min, inverse 32 min |
| isolation | 5 | 4.3 to 6.6 min |
| split | 84 | 60 s on average |
| write | 134 | 31 s on average |
| offset | 120 | 11 s on average |
| cell | 520 | 1.6 s on average |

The pattern deck at sf ended 43 minutes into the spec group, and the other runs kept all eight cores busy for 13 more minutes. So the hour is now missed by six minutes, by the total of the runs and not by the longest deck, and signoff/pending keeps the row (pattern_time). The next cut would again come from the device count under the write and split benches (below).

The side-by-side stage needs about 17 GB: two bank runs of 8.2 GB each and gr_array's checks. A CI run of a trial revision that we started with two strict pattern runs and three write runs of ours on the machine lost its bank run at tt to the kernel's out-of-memory killer (ngspice exit code -9), so nothing else may run beside that stage.

## Attempts at the hour

These were each tried on a copy of a deck that `signoff sim` wrote, one change at a time, outside CI.

| Attempt | Deck | Result |
|---|---|---|
| `.options bypass=1`, so that idle devices skip their evaluation | first microsecond of the pattern deck at tt | 180 s of CPU against 143 s: slower, dropped |
| Only Q of each cell set by .ic, QB left to the operating point | split at ss, 85 C | 66 s against 75 s, the same figures (split 185.5 mV), kept in the split deck |
| The same | write at ss, -40 C, VPC 0.84 V | the operating point fell back on gmin stepping and the run took longer, so the write bench keeps both nodes |
| The same | first microsecond of the pattern deck at tt | gmin stepping again, 49 s of operating point against 24 s, so the macro decks keep both nodes |

The operating point of a deck whose cells are set by .ic costs far more than the transient steps around it. ngspice clears the matrix row of each .ic node in every iteration by looking up every node of the circuit in it, so the cost grows with the number of .ic nodes times the 16,000 to 18,700 nodes of these circuits. In a short copy of the split deck at ss, 85 C the operating point took 15.1 s with both nodes of 256 cells set and 5.9 s with Q alone, against 0.3 s for the same operating point without .ic.

None of these comes near the hour. What is left is the device count of the extracted array under every deck: a bench on a column with the extracted loads of the rest (the form that the write rows allow) would cut the write and split runs several times, but needs a drawn and extracted sub-array, which is not built. The run time stays in signoff/pending.
