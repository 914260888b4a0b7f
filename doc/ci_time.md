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
