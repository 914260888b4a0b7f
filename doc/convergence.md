# Convergence of the macro decks

A cell whose column supply sits at VPC is held weakly, and a StrongARM deciding on microamps is near metastable, so a macro deck is trusted only once its figures stay put when the solver is made stricter. `make convergence` runs each macro deck once at the corner where its rows hold with the least margin, with the CI step control (gear, default tolerances, the deck's own largest step) and with reltol 1e-4 and a tenth of the largest step, and prints both sets of figures side by side. We call a deck converged when no bit count changes and no figure moves by more than a tenth of its margin to the limit.

The tightened copies are written by tools/convergence.tcl into build/convergence, with a configuration that includes signoff/gurnard_ram.toml, and each run is `signoff sim ... --samples 0 -j 1` on the extracted array. The runs below are of commit 6c4b685 with the lvt drop device of gr_wassist (commit 66449ce), except the write bench, which is of commit 66449ce itself. The split deck was first run at a 0.5 ns and a 1 ns largest step as well (183.9 and 185.5 mV), so its figure moves with reltol and not with the step, and the deck keeps 2 ns.

| Deck | Corner | Figure | CI step control | reltol 1e-4, tenth of the step | Limit | Converged |
|---|---|---|---|---|---|---|
| pattern | tt | errors | 0 | 0 | 0 | yes |
| pattern_inverse | tt | errors | 0 | 0 | 0 | yes |
| isolation | fs | deviation_mv | 36.91 | 37.34 | 50 | yes, 0.43 of a 1.31 mV tenth |
| isolation | fs | ag_max_mv, ag_lift_mv | 0.329, 0.066 | 0.331, 0.076 | 100, 200 | yes |
| isolation | fs | errors | 0 | 0 | 0 | yes |
| access | ss, 85 C | tacc_ns | 8.647 | 8.637 | 12 | yes |
| access | ss, 85 C | clk_to_wle_ns, ag_to_sae_ns | 0.939, 3.814 | 0.924, 3.806 | | yes |
| energy | tt | e_max_pj (write of 1111 over 0000) | 5.307 | 5.345 | 4 | moves 0.7 %, row not met |
| energy | tt | reads of 0000 after 1111 and 1111 after 0000 (pJ) | 4.983, 4.850 | 4.964, 4.866 | | moves 0.4 % |
| energy | tt | errors | 0 | 0 | 0 | yes |
| standby | ff | i_standby_ua (all 1, all 0) | 0.6577, 0.2293 | 0.6577, 0.2293 | 2 | yes |
| split | ss, 85 C | split_mv | 185.5 | 174.5 | 60 | yes, 11.0 of a 12.6 mV tenth |
| split | ss, 85 C | split0_mv, split1_mv | 185.5, 398.5 | 174.5, 408.3 | | |
| reset | fs | reset_flips | 0 | 0 | 0 | yes, every word ends as before |
| write | fs, -40 C, VPC 0.84 V | write_margin_mv, hold_margin_mv | 1620, 1620 | 1620, 1620 | 0 | yes |
| write | fs, -40 C, VPC 0.84 V | disturb_mv | 44.75 | 58.84 | 200 | yes, 14.1 of a 15.5 mV tenth |
| write | fs, -40 C, VPC 0.84 V | write1_slack_ns | 7.63 | 7.74 | | |

Two figures come close to the line. The split at default tolerances reads 11 mV above the strict run. The split is the difference of two lines driven by microamps, taken just after the tail kicks both by about 150 mV, so a relative tolerance of 1e-3 on the lines is a few millivolts of each. The largest swing of a held Q in the write bench moves by 14 mV in the same way. Both stay within a tenth of their margin, and the CI rows have ample room (the split's worst of 40 is near 150 mV against 60 mV).

The ngspice log of every run above is free of warnings. The strict pattern decks took 101 and 103 minutes of wall time, against 38 minutes at the CI settings, with eight to ten runs sharing the eight cores, which is why they run here and not in CI.

The pattern rows above are of the decks as they were then, with a 10 ns largest step, beside a strict run at 1 ns. The CI run then read 12 bits wrong at ff, where the sequencer's kit flops kept an address bit in its old state through a 10 ns step (doc/pattern_tt.md), so the pattern decks now take 2 ns as the other macro decks do. Their strict run at 0.2 ns with reltol 1e-4 was made on commit 0a84434 (the decks are unchanged since), from the run list of `make convergence`, two runs sharing the machine with the design runs and the CI run of this round.

| Deck | Corner | Figure | CI step control (2 ns) | reltol 1e-4, 0.2 ns | Limit | Converged |
|---|---|---|---|---|---|---|
| pattern | tt | errors | 0 | 0 | 0 | yes |
| pattern_inverse | tt | errors | 0 | 0 | 0 | yes |

The 2 ns figures are those of the landing CI run of commit 0a84434, which read every word right at every corner. The strict runs took 113 and 111 minutes of wall time, and their logs are free of warnings.

The split deck now sets only Q of each cell by .ic (doc/ci_time.md). Its convergence runs were made again on commit 56d0ba3 and give the same figures as before: 185.5 mV with the CI step control and 174.5 mV with reltol 1e-4 and a 0.2 ns step, at ss, 85 C, both logs free of warnings.

## The narrow cell

`make convergence` was run again on the narrow cell, with the decks of commit aa49f27: cells started through start_values, the PWL clock, and gr_wassist's drop device at 2 um, before it went to 4 um. The two CI-setting runs of the pattern decks were stopped to free the machine, so their column comes from the same decks at the same corner in the CI run of aa49f27. The strict pattern decks took 104 and 103 minutes, and the ngspice log of every run is free of warnings.

| Deck | Corner | Figure | CI step control | reltol 1e-4, tenth of the step | Limit | Converged |
|---|---|---|---|---|---|---|
| pattern | tt | errors | 0 (CI run of aa49f27) | 0 | 0 | yes, every clock edge resolved in both |
| pattern_inverse | tt | errors | 0 (CI run of aa49f27) | 0 | 0 | yes |
| isolation | fs | deviation_mv | 10.03 | 11.40 | 50 | yes, 1.37 of a 4.0 mV tenth |
| isolation | fs | ag_max_mv, ag_lift_mv | 0.340, 0.080 | 0.350, 0.090 | 100, 200 | yes |
| isolation | fs | errors | 0 | 0 | 0 | yes |
| access | ss, 85 C | tacc_ns | 7.624 | 7.584 | 12 | yes |
| access | ss, 85 C | clk_to_wle_ns, ag_to_sae_ns | 0.983, 3.314 | 0.931, 3.331 | | yes |
| energy | tt | e_max_pj (read of 0000 after 1111) | 3.982 | 3.981 | 4 | yes, 0.001 of a 0.0018 pJ tenth |
| energy | tt | write of 1111 over 0000, read of 1111 after 0000 (pJ) | 3.907, 3.866 | 3.963, 3.896 | | the write moves 1.4 % |
| energy | tt | errors | 0 | 0 | 0 | yes |
| standby | ff | i_standby_ua (all 1, all 0) | 0.7239, 0.3055 | 0.7239, 0.3055 | 2 | yes |
| split | ss, 85 C | split_mv | 152.3 | 148.0 | 60 | yes, 4.3 of a 9.2 mV tenth |
| split | ss, 85 C | split0_mv, split1_mv | 152.3, 433.4 | 148.0, 436.2 | | |
| reset | fs | reset_flips | 0 | 0 | 0 | yes |
| write | fs, -40 C, VPC 0.84 V | write_margin_mv, hold_margin_mv | 1620, 1620 | 1620, 1620 | 0 | yes |
| write | fs, -40 C, VPC 0.84 V | disturb_mv | 31.9 | 57.0 | 200 | no, 25.1 against a 16.8 mV tenth |
| write | fs, -40 C, VPC 0.84 V | write1_slack_ns | 8.97 | 7.90 | 5 (write_slack, added later) | no, 1.07 against a 0.40 ns tenth |

The write deck has not converged on two figures. Its disturb figure is the peak of the bump that a held '0' takes when the column supply returns at the end of the pulse, a sub-nanosecond event that the deck's 1 ns largest step samples short: the strict run sees 57 mV where the CI settings see 32 mV (doc/ci_time.md shows the same peak moving by 6 mV between two starts). The '1' slack moves by about 1 ns. Both rows still hold with room at the strict figures (57 against 200 mV, and 7.9 against 5 ns), but by our own criterion the write deck needs a smaller largest step near the pulse end, which has not been made. The energy of the write moves by 1.4 %, and with the 4 um drop device the write at the CI settings is 3.931 pJ, so a strict run could bring it close to the 3.98 pJ read that sets the row. That case was not run. signoff/pending keeps the convergence row with these two decks.

## The lvt bit-line hold

The isolation deck at the corner of the row isolation_high_vpc was run once more with reltol 1e-4 and a 0.2 ns largest step, from the tightened deck of `tclsh tools/convergence.tcl prepare`, as `signoff sim build/convergence/convergence.toml isolation_tight --corner ss --at temp=-40 --at vpc=0.84 --samples 0 -j 1` on commit 46d5a30 (lvt hold), beside the CI-setting run of the same tree. Both logs are free of warnings.

| Deck | Corner | Figure | CI step control | reltol 1e-4, tenth of the step | Limit | Converged |
|---|---|---|---|---|---|---|
| isolation | ss, -40 C, VPC 0.84 V | deviation_mv | 10.86 | 12.43 | 50 | yes, 1.57 of a 3.9 mV tenth |
| isolation | ss, -40 C, VPC 0.84 V | ag_max_mv, ag_lift_mv | 0.260, 0.071 | 0.245, 0.069 | 100, 200 | yes |
| isolation | ss, -40 C, VPC 0.84 V | errors | 0 | 0 | 0 | yes |

## The rebuilt assist timer

The energy and write decks were run once more with reltol 1e-4 and a tenth of their largest step on the circuits of the CI run of 55fde0c (lvt hold, rebuilt pulse timer of gr_wassist), from the tightened decks of `tclsh tools/convergence.tcl prepare`, as `signoff sim build/convergence/convergence.toml energy_tight --corner tt --samples 0 -j 1` and `signoff sim build/convergence/convergence.toml write_tight --corner fs,ss --at temp=-40 --at vpc=0.84 --samples 0 -j 2`. The CI column is that CI run. The logs are free of warnings.

| Deck | Corner | Figure | CI step control | reltol 1e-4, tenth of the step | Limit | Converged |
|---|---|---|---|---|---|---|
| energy | tt | e_max_pj | 3.975 (read of 0000 after 1111) | 4.020 (write of 0000 over 1111) | 4 | no: the limit is missed |
| energy | tt | write of 0000 over 1111, write of 1111 over 0000 (pJ) | 3.913, 3.784 | 4.020, 3.858 | | no, the writes move 2.7 and 2.0 % |
| energy | tt | reads of 0000 after 1111 and 1111 after 0000 (pJ) | 3.975, 3.876 | 3.979, 3.893 | | yes |
| energy | tt | errors | 0 | 0 | 0 | yes |
| write | fs, -40 C, VPC 0.84 V | write_margin_mv, hold_margin_mv | 1620, 1620 | 1620, 1620 | 0 | yes |
| write | fs, -40 C, VPC 0.84 V | write1_slack_ns | 10.28 | 9.62 | 5 | no, 0.66 of a 0.53 ns tenth |
| write | fs, -40 C, VPC 0.84 V | disturb_mv | 51.5 | 63.8 | 200 | yes, 12.3 of a 14.8 mV tenth |
| write | ss, -40 C, VPC 0.84 V | write1_slack_ns, disturb_mv | 23.80, 33.1 | 22.72, 40.5 | 5, 200 | yes |

In the write of 0000 the strict run draws 0.085 pJ more from VDD and 0.022 pJ more from VPC. We have not found which block takes it. Each knob alone moves it most of the way. With reltol 1e-4 and the 2 ns step the energy deck gives 4.007 pJ for the write of 0000 over 1111 (3.973 pJ for the read of 0000 after 1111), and with the default tolerances and a 0.2 ns step 3.991 pJ for that write and 4.003 pJ for the read of 0000 after 1111, so either setting alone misses the limit too (design runs on the same circuits, copies of the tightened deck with one of the two changes, outside CI, logs free of warnings). A copy of the VDD split deck of `make energy-shares` (attempt 10 of doc/energy.md, on the standard-Vt hold) run with both changes puts the difference in the write of 0000 mostly in gr_wassist (1.066 against 1.110 pJ) and gr_array (0.346 against 0.386 pJ), with gr_coldec 0.021 pJ higher and the sequencer 0.013 pJ lower. In the write of 1111 gr_wassist takes 0.051 pJ more. So the column supply of the written half and the cells on it, which the pulse timer paces, are where the CI step control counts short. Attempt 12 of doc/energy.md shortened that pulse, and its runs follow. The copy ran outside CI with ngspice directly, and its log is free of warnings.


## The shorter assist pulse

The energy and write decks were run again with reltol 1e-4 and a tenth of their largest step on the circuits of attempt 12 of doc/energy.md (pulse timer capacitor 40 fF, detector NMOS L 2), from the tightened decks of `tclsh tools/convergence.tcl prepare`, with the same commands as above. The CI column is the design run of the same circuits at the CI step control. Both sets are design runs on the extracted array, and their logs are free of warnings.

| Deck | Corner | Figure | CI step control | reltol 1e-4, tenth of the step | Limit | Converged |
|---|---|---|---|---|---|---|
| energy | tt | e_max_pj (read of 0000 after 1111) | 3.975 | 3.980 | 4 | the limit holds; 0.005 pJ against a tenth of a 0.025 pJ margin |
| energy | tt | write of 0000 over 1111, write of 1111 over 0000 (pJ) | 3.825, 3.765 | 3.915, 3.822 | | the writes move 2.4 and 1.5 % |
| energy | tt | read of 1111 after 0000 (pJ) | 3.876 | 3.893 | | |
| energy | tt | errors | 0 | 0 | 0 | yes |
| write | fs, -40 C, VPC 0.84 V | write_margin_mv, hold_margin_mv | 1620, 1620 | 1620, 1620 | 0 | yes |
| write | fs, -40 C, VPC 0.84 V | write1_slack_ns | 7.35 | 7.04 | 5 | the row holds; 0.31 ns against a 0.24 ns tenth |
| write | fs, -40 C, VPC 0.84 V | disturb_mv | 51.9 | 63.3 | 200 | yes, 11.4 of a 14.8 mV tenth |
| write | ss, -40 C, VPC 0.84 V | write1_slack_ns, disturb_mv | 19.56, 33.8 | 18.46, 39.9 | 5, 200 | yes |

Every row holds in the strict run. The costliest access sits so close to the limit that a move of 0.005 pJ is more than a tenth of its margin, so by our own criterion the energy deck has still not converged, and neither has the write deck on the '1' slack at fs.
