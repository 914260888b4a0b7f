# Access energy by block

The specification allows 4 pJ for the costliest access at tt, 1.8 V, 25 C, counting the energy drawn from VDD and VPC together, where charge that flows back into VPC is not credited. The energy bench runs four accesses in which every address bit and WEN toggle: a read of 0000 after 1111, a write of 1111 over 0000, a write of 0000 over 1111 and a read of 1111 after 0000. On the present design the read of 0000 after 1111 is the costliest, at 3.975 pJ, and the write of 0000 over 1111 follows at 3.825 pJ (CI run of 4b8f759, as the README names it, and the design runs of attempt 12 below). With reltol 1e-4 and a tenth of its largest step the energy deck gives 3.980 pJ for that read and 3.915 pJ for that write (doc/convergence.md), so the limit holds in the strict run as well, by 0.020 pJ.

Most of an access is the charge of a few long nets that swing rail to rail: the select of the accessed group (CSB, 64 cells' access gate pairs beside 90 to 99 fF of wire) and its complement, the reference selects of the idle half on a read, the column supply of the written column on a write, and the sequencer's clock and outputs. The sense slices and the timer are the rest of a read, and the write drivers the rest of a write.

## How the shares are measured

`make energy-shares` (tools/energy_shares.tcl) runs the energy bench at tt through `signoff sim`, then two copies of the deck it built. In one, the sequencer and every block of gr_core take VDD through a zero-volt source of their own, and in the other they take VPC that way, where they use it. The decoupling capacitors stay on the common nodes. A block's VDD share is the integral of VDD times its source current over the 100 ns after the clock edge of the access, and its VPC share counts only the charge it draws, times VPC. The VPC shares therefore do not add up to the bench figure, which nets the charge that the column supplies and bit-lines return into VPC against what the sense slices draw. The tool fails on any ngspice warning, on a wrong bit, or where the sum of the VDD shares or the netted VPC shares is more than 0.03 pJ from the bench. These runs are outside CI, on the extracted array.

A single copy with both supplies split stopped at 1.29 ns with "Timestep too small", on the whole deck and on a 20 ns cut of it, while each supply split alone runs through. We did not find why, so the tool runs the two copies.

## Attempts

Each attempt is one change on top of the ones kept before it, with its energy bench (`signoff sim signoff/gurnard_ram.toml energy --corner tt --samples 0 -j 1`) and the write, hold and standby rows rerun (`signoff sim signoff/gurnard_ram.toml write standby --samples 0`, every corner of those rows without mismatch). Every run is a design run outside CI on the extracted array, each in a checkout of its own. "Before" is commit a9e2e0e, whose figures match the CI run of 5557edb.

| Attempt | Change | Reason | Write (pJ) | Read of 0000 (pJ) | Read of 1111 (pJ) | Kept |
|---|---|---|---|---|---|---|
| Before | | | 5.307 | 4.983 | 4.850 | |
| 1 | I1's pull-up 0.42/1 in place of 0.42/2 | its gate follows QB of the 60 half-selected 0s | 5.198 | 4.972 | 4.826 | no |
| 2 | Control bus at 1.1 um gaps, tracks cut at their last via, the select over its gate contact with no metal1 run under the bit-line | the bus and the run made most of the select and reference select wire | 4.916 | 4.347 | 4.253 | yes |
| 3 | Column supply split by RA3 into eight-row halves, each with its own driver | a write drops only the 28 half-selected cells of its half | 4.201 | 4.368 | 4.274 | yes, with the fix of 5 |
| 4 | Cell 4.10 um wide with every channel along the column (on 2, without 3) | the long devices set the width of 7.65 um | 4.819 | 4.208 | 4.109 | yes |
| 5 | 3 on the narrow cell, with the supply head halved to 0.75 um | the return of a half is as fast as a whole column's was | 4.117 | 4.229 | 4.126 | yes |
| 6 | Sequencer: register outputs straight from their flops, buf_1 on WLE, CSE and RDEN | a buf_2 on every output bit | 3.948 | 4.120 | 4.030 | yes |
| 7 | Data registers clocked on writes only, and the pulse timer's long pair with its gates at VDD under a short WE switch | DW matters only under WE, and WE carried 49 fF of long gates | 3.911 | 4.074 | 3.945 | yes |
| 8 | Drop devices of each half 2 um (standby), and the timer capacitor halved with an L 2.0 replica pull-down | the replica line swings rail to rail every read | 3.907 | 3.982 | 3.864 | yes |

The shares below come from `make energy-shares` in the checkout of each attempt. Attempts 6 and 7 have no share run of their own. The sequencer's share after attempt 6 was measured on the first layout in a copy with each of its cells on its own source: 0.845, 1.132 and 0.697 pJ for the three accesses, against 0.954, 1.284 and 0.804 pJ before.

| Read of 0000 after 1111, VDD (pJ) | Before | 1 | 2 | 3 | 4 | 5 | 8 |
|---|---|---|---|---|---|---|---|
| gr_seq | 0.954 | 0.954 | 0.954 | 0.954 | 0.954 | 0.954 | 0.793 |
| gr_array | 0.001 | 0.002 | 0.003 | 0.003 | 0.006 | 0.004 | 0.003 |
| gr_rowdec | 0.361 | 0.360 | 0.350 | 0.350 | 0.283 | 0.283 | 0.285 |
| gr_coldec | 1.699 | 1.697 | 1.135 | 1.137 | 1.088 | 1.091 | 1.091 |
| gr_wassist | 0.003 | 0.003 | 0.003 | 0.022 | 0.003 | 0.022 | 0.023 |
| gr_timer | 0.340 | 0.339 | 0.336 | 0.336 | 0.338 | 0.338 | 0.256 |
| gr_sense, four slices | 1.020 | 1.012 | 1.020 | 1.020 | 1.008 | 1.008 | 1.000 |
| gr_wdrv, four slices | 0.036 | 0.036 | 0.036 | 0.036 | 0.036 | 0.036 | 0.036 |
| Bench, VDD | 4.413 | 4.402 | 3.836 | 3.857 | 3.711 | 3.732 | 3.486 |
| Bench, VPC | 0.570 | 0.570 | 0.511 | 0.511 | 0.497 | 0.497 | 0.497 |

| Write of 1111 over 0000, VDD (pJ) | Before | 1 | 2 | 3 | 4 | 5 | 8 |
|---|---|---|---|---|---|---|---|
| gr_seq | 1.284 | 1.284 | 1.284 | 1.311 | 1.284 | 1.311 | 1.057 |
| gr_array | 0.135 | 0.161 | 0.129 | 0.108 | 0.138 | 0.096 | 0.094 |
| gr_rowdec | 0.347 | 0.343 | 0.337 | 0.341 | 0.278 | 0.276 | 0.273 |
| gr_coldec | 1.180 | 1.175 | 0.879 | 0.889 | 0.876 | 0.883 | 0.881 |
| gr_wassist | 1.701 | 1.581 | 1.691 | 0.950 | 1.682 | 0.960 | 1.040 |
| gr_timer | 0.022 | 0.021 | 0.020 | 0.021 | 0.020 | 0.019 | 0.021 |
| gr_sense, four slices | 0.028 | 0.028 | 0.028 | 0.028 | 0.028 | 0.028 | 0.032 |
| gr_wdrv, four slices | 0.588 | 0.584 | 0.536 | 0.540 | 0.515 | 0.523 | 0.499 |
| Bench, VDD | 5.285 | 5.173 | 4.903 | 4.187 | 4.805 | 4.102 | 3.895 |
| Bench, VPC | 0.022 | 0.025 | 0.013 | 0.015 | 0.013 | 0.015 | 0.012 |

| Read of 1111 after 0000, VDD (pJ) | Before | 1 | 2 | 3 | 4 | 5 | 8 |
|---|---|---|---|---|---|---|---|
| gr_seq | 0.804 | 0.804 | 0.804 | 0.804 | 0.804 | 0.804 | 0.623 |
| gr_array | 0.235 | 0.241 | 0.201 | 0.198 | 0.194 | 0.193 | 0.191 |
| gr_rowdec | 0.374 | 0.374 | 0.365 | 0.365 | 0.299 | 0.298 | 0.300 |
| gr_coldec | 1.676 | 1.675 | 1.174 | 1.177 | 1.109 | 1.111 | 1.116 |
| gr_wassist | 0.017 | 0.004 | 0.012 | 0.032 | 0.014 | 0.034 | 0.034 |
| gr_timer | 0.339 | 0.329 | 0.334 | 0.338 | 0.337 | 0.338 | 0.253 |
| gr_sense, four slices | 1.120 | 1.112 | 1.123 | 1.120 | 1.120 | 1.120 | 1.116 |
| gr_wdrv, four slices | 0.036 | 0.036 | 0.036 | 0.036 | 0.036 | 0.036 | 0.036 |
| Bench, VDD | 4.600 | 4.576 | 4.047 | 4.068 | 3.910 | 3.927 | 3.664 |
| Bench, VPC | 0.250 | 0.250 | 0.206 | 0.206 | 0.199 | 0.199 | 0.200 |

| VPC drawn (pJ) | Before | 1 | 2 | 3 | 4 | 5 | 8 |
|---|---|---|---|---|---|---|---|
| Read of 0000 after 1111, gr_sense, four slices | 0.524 | 0.524 | 0.464 | 0.464 | 0.456 | 0.456 | 0.456 |
| Read of 0000 after 1111, gr_array | 0.097 | 0.097 | 0.064 | 0.065 | 0.056 | 0.057 | 0.057 |
| Read of 0000 after 1111, gr_wassist | 0.000 | 0.000 | 0.000 | 0.001 | 0.000 | 0.001 | 0.000 |
| Write of 1111 over 0000, gr_sense, four slices | 0.004 | 0.004 | 0.004 | 0.004 | 0.004 | 0.004 | 0.004 |
| Write of 1111 over 0000, gr_array | 0.035 | 0.034 | 0.022 | 0.022 | 0.029 | 0.024 | 0.023 |
| Write of 1111 over 0000, gr_wassist | 0.004 | 0.006 | 0.002 | 0.002 | 0.002 | 0.002 | 0.001 |
| Read of 1111 after 0000, gr_sense, four slices | 0.212 | 0.212 | 0.177 | 0.177 | 0.176 | 0.176 | 0.176 |
| Read of 1111 after 0000, gr_array | 0.063 | 0.063 | 0.033 | 0.033 | 0.029 | 0.029 | 0.028 |
| Read of 1111 after 0000, gr_wassist | 0.000 | 0.000 | 0.000 | 0.001 | 0.000 | 0.001 | 0.000 |

### The rows of each attempt

The figures are design runs unless marked.

| Attempt | Write and hold rows | write_disturb (200 mV) | Disturb at ff, 85 C, VPC 0.76 V | Standby at ff (2 uA) |
|---|---|---|---|---|
| Before | met | 101.9 mV (CI run) | 142.2 mV | 0.658 uA (CI run) |
| 1 | met | 112.5 mV | 217.8 mV | 0.658 uA |
| 2 | met | 104.6 mV | 119.6 mV | not measured: the run was stopped by the machine's memory limit |
| 3 | met | 140.3 mV | 223.2 mV | 0.869 uA |
| 4 | met | 107.5 mV | 173.0 mV | 0.658 uA |
| 5 | met | 112.6 mV | 162.9 mV | 0.866 uA |
| 8 | met | 80.5 mV | 111.8 mV | 0.724 uA |

Attempt 1 saved only 0.11 pJ, a tenth of the gap, so I1's pull-up gate is a small part of a QB node. It sits near depletion while QB follows the supply from VDD to VPC. By our estimate the rest is I1's pull-down gate in inversion, the drains of I2 and the local wire. The shorter pull-up let a held 0 rise to 218 mV at ff, 85 C with VPC at 0.76 V, and cut the slack of a written 0 at ss, -40 C from 33.2 to 23.7 ns, so it was not kept.

Attempt 3 raised the swing of the held 0s of the written half at the pulse end. In the waveforms of the write bench at ff, 85 C, VPC 0.76 V, the lower supply rose from 0.76 to 1.45 V in 0.37 ns at 216.8 ns, and Q of the 0s in rows 1 to 7 of column 0 rose with it from 0.04 to 0.24 V, through the channel of I2's pull-up, whose gate is Q and whose source is the supply. The head device had been sized for the whole column and now restored half the load. At 0.75 um the half returns about as slowly as the whole column did through 1.5 um, and the swing fell to 163 mV there (attempt 5) and 112 mV once the drop devices were narrowed (attempt 8).

The split of attempts 3 and 5 first raised the standby current at ff from 0.658 to 0.87 uA, all of it in the state where every cell holds 0 (0.229 to 0.448 uA on the narrow cell). The eight halves each had the 4 um lvt drop device of a whole column, and it leaks from the supply at VDD into VPC. At 2 um the drop still reaches VPC, since the half has half the load, and standby fell to 0.724 uA (attempt 8).

Attempt 7 cut the sequencer's write share by about 0.25 pJ with attempt 6, but raised gr_wassist's by 0.08 pJ. We take this to be the long pair's channel, which stays in inversion with its gates at VDD and now swings with the timer node. We did not measure it apart. The pulse end moved by under 0.3 ns at every corner of the write bench.

The timer of attempt 8 fires SAE earlier at ss than before (7.59 ns access at 85 C against 8.65 ns in the CI run of 5557edb), so the L 2.0 pull-down gives more than half the current of the L 1.0 one. The split at ss over five mismatch samples a temperature was 131.8 mV at worst at -40 C and 145.1 mV at 85 C, and split_skewed 154.7 mV at fs, -40 C at worst of its four runs (design runs, against 60 mV).

### Attempts on the write of 0000 over 1111

The energy bench now also names the write of 0000 over 1111 at 600 ns, and on commit ec06934 that write is the costliest access, at 4.046 pJ (3.780 pJ from VDD and 0.266 pJ from VPC). A write of 0000 pulls the selected bit-lines and data-lines to ground, so besides its VDD charge it draws about 0.27 pJ from VPC when they are restored. Attempts 9 and 10 therefore cut charge that both kinds of write move and that no read does, and leave the reads alone.

Attempt 9 started from a count of the pulse timer of gr_wassist. Its capacitor (about 50 fF) is recharged to VDD after every write, 0.16 pJ. Below it, the long pair (two 0.42/7 devices, gates at VDD since attempt 7) sat above the WE switch, so between writes its two nodes floated up to a threshold below VDD, and every write pulled them and the inverted channels (about 49 fF of gate area) down and recharged them. That is about 0.1 pJ more, the rise in gr_wassist's share that attempt 7 noted. With the WE switch on top, the pair's nodes stay at VSS and only the capacitor is recharged. The channels then share charge with the timer node when the switch closes and the pulse shortens, so the pair was lengthened to 16 um each. The detector's NMOS went to L 0.5 to cut the crossover current on the slower ramp, which also lengthens the pulse. A deck of the timer alone (driven through two inverters, loaded with the eight column gates, schematic, outside CI and not kept in the tree) gave the figures below before we built the change.

| Timer alone, schematic | WE to armed falling, tt, 25 C | ss, -40 C | fs, -40 C | ff, 85 C | Charge from VDD a write, tt |
|---|---|---|---|---|---|
| Before (long pair 7 um below the switch) | 18.8 ns | 18.7 ns | 14.2 ns | 19.6 ns | 188 fC (147 fC recharge, 41 fC detector and load) |
| Attempt 9 | 17.6 ns | 20.2 ns | 14.1 ns | 15.2 ns | 136 fC (81 fC and 55 fC) |

The 52 fC saved is 0.094 pJ at 1.8 V. Lengthening the pair further does not pay: with a 40 fF capacitor and 18 um devices the charge shared at the switch took the node most of the way to the trip at once, and the pulse fell to 7.6 ns at tt. A detector with both devices at L 0.5 gave a shorter pulse and twice the charge at ss, -40 C in the same deck, which we did not trace, so only the NMOS is long.

Attempt 10 gives the eight columns of gr_wassist one pulse net. Each column's NAND had taken WE and armed on gate pairs of its own, so a write swung 32 gates across the columns, about 24 fF. One NAND2 and inverter in the timer now combine the two and drive the columns' NAND3s. Twenty-two gates swing in their place, the sixteen of the pulse net and two each on WE, armed and the inverter's input, which by hand saves about 8 fF, or 0.026 pJ a write.

| Attempt | Change | Reason | Write of 0000 over 1111 (pJ) | Write of 1111 over 0000 (pJ) | Read of 0000 after 1111 (pJ) | Read of 1111 after 0000 (pJ) | Kept |
|---|---|---|---|---|---|---|---|
| Before | | | 4.046 | 3.931 | 3.982 | 3.864 | |
| 9 | Pulse timer's WE switch above the long pair, pair L 16 each, detector NMOS L 0.5 | the long pair's nodes and channels were recharged every write | 3.978 | 3.818 | 3.984 | 3.865 | yes |
| 10 | One pulse net for the eight column supplies in place of WE and armed | WE and armed each reached a gate pair in every column | 3.919 | 3.785 | 3.984 | 3.872 | yes |
| 11 | Pulse timer's long pair L 14 each in place of 16, on the lvt hold | a shorter pulse at tt, where the written 0s hold against their bit-lines until the column supply returns | 3.914 | 3.789 | 3.974 | 3.868 | no |
| 12 | Pulse timer's capacitor 40 fF in place of 50 fF, detector NMOS L 2 in place of 0.5, on the lvt hold | each written 0 draws about 5 uA through I1's pull-up until the pulse ends, and the longer detector gate lengthens the pulse at fs, -40 C more than at tt | 3.825 | 3.765 | 3.975 | 3.876 | yes |

Attempt 11 was made on the circuits of the CI run of 55fde0c (lvt hold), whose bench gives 3.913, 3.784, 3.975 and 3.876 pJ for the same four accesses. The shorter pair took only 0.46 ns off the pulse at fs, -40 C, VPC 0.84 V (write_slack 9.82 against 10.28 ns) and none at ff, -40 C, because the charge shared at the WE switch shrinks with the pair, and the write of 0000 did not move. With reltol 1e-4 and a 0.2 ns step it gave 4.016 pJ for that write against 4.020 pJ on 55fde0c, so it was not kept. Its write, hold, standby and reset rows were met (design runs, `signoff sim signoff/gurnard_ram.toml write standby reset --samples 0` and the energy bench, both ways).

Attempt 12 started from the waveforms of the write of 0000 in the energy deck of attempt 11 at tt, with the current of I1's pull-up in the cell of row 15, column 3 saved. Once the select opens, the bit-line holds Q near 0.03 V, and QB climbs only from 0 to 0.19 V in 10 ns through I2's pull-up from the column supply at VPC. I1's pull-up, with its gate at QB, carries 4.5 to 5.8 uA all that time, until the supply returns at the end of the pulse and takes QB to VDD. That is 91 fJ for the cell, and four such cells make 0.36 pJ, about gr_array's share of the write of 0000; a held 0 of the same column, whose QB sits at VPC, draws 0.75 fJ. Each nanosecond of pulse at tt therefore costs about 36 fJ. The pulse must still cover the written 1 at fs, -40 C, VPC 0.84 V, where write_slack holds 5 ns. A smaller capacitor shortens the pulse everywhere (40 fF alone: 13.2 ns at tt, write_slack 5.45 ns at fs), while a longer detector NMOS lengthens it more at fs than at tt (L 2 alone with 50 fF: write_slack 13.35 against 10.28 ns at fs, the pulse 1.1 ns longer at tt; L 1 alone: 11.35 ns at fs, 0.5 ns longer at tt, and 3.944 pJ for the write of 0000), which we take to be its gate adding to the timer capacitance while it is in inversion, but did not measure apart. Together they end the pulse 14.69 ns after the clock at tt against 18.61 ns, and the written 1 flips 7.35 ns before it at fs and 19.56 ns at ss, -40 C, VPC 0.84 V.

The fast corners lose slack again: the written 1 flips 3.45 ns before the pulse ends at ff, -40 C, 2.75 ns at ff, 85 C and 2.59 ns at ff, 85 C, VPC 0.76 V, where no row sets a bound. Over 40 mismatch samples at the last of these every cell was written, and the slack ran from 2.13 to 3.14 ns with a sigma of 0.26 ns. A 32 fF capacitor with a detector of L 4 took the write of 0000 to 3.757 pJ but left 1.93 ns at ff, 85 C, VPC 0.76 V and 7.04 ns at fs, so it was not kept. With reltol 1e-4 and a tenth of the step, attempt 12 gives 3.915 pJ for the write of 0000 and 3.822 pJ for the write of 1111, and write_slack is 7.04 ns at fs and 18.46 ns at ss (doc/convergence.md).

The read of 0000 after 1111 is now the costliest access again at the CI step control, at 3.984 pJ. The reads move by no more than 0.008 pJ, about the spread between the bench and its split copies (up to 0.020 pJ in the share run of attempt 10).

Attempt 9 saved 0.113 pJ in the write of 1111 but only 0.068 pJ in the write of 0000, and in the shares gr_wassist fell by 0.111 and 0.056 pJ. We have not traced why the two writes differ. Attempt 10 saved 0.033 and 0.059 pJ, against 0.026 pJ by hand. Of that, 0.021 pJ is the sequencer's, which drives WE, and in the write of 0000 another 0.038 pJ is gr_array's. Its pulse ends 0.6 ns sooner at tt, so the four written 0s, whose I1 pull-ups hold against their bit-lines until the column supply returns, conduct for less time. We take this to be the array's part, but did not measure it apart.

| Attempt | Write and hold rows | write_slack at fs and ss, -40 C, VPC 0.84 V (5 ns) | write_disturb (200 mV) | Disturb at ff, 85 C, VPC 0.76 V | Standby at ff, all 1 and all 0 (2 uA) | reset_in_write at fs | Isolation rows at ff |
|---|---|---|---|---|---|---|---|
| Before | met (CI run of e507d0a) | 9.61 and 16.55 ns (CI run of e507d0a) | 103.5 mV (CI run of e507d0a) | 166.0 mV (ec06934) | 0.724 and 0.306 uA (CI run of e507d0a) | 0 (CI run of e507d0a) | 7.46 mV, gate 0.90 mV, lift 0.11 mV (CI run of e507d0a) |
| 9 | met | 10.37 and 24.51 ns | 103.1 mV | 142.2 mV | 0.7238 and 0.3054 uA | 0 | 7.47 mV, gate 0.89 mV, lift 0.11 mV, 8.47 mV at -40 C, VPC 0.84 V, no error |
| 10 | met | 10.13 and 23.70 ns | 103.9 mV | 165.5 mV | 0.7239 and 0.3055 uA | 0 | 7.52 mV, gate 0.89 mV, lift 0.11 mV, 8.58 mV at -40 C, VPC 0.84 V, no error |
| 12, on the lvt hold | met | 7.35 and 19.56 ns | 108.0 mV | 136.0 mV | 0.7239 and 0.3055 uA | 0 | 7.82 mV, gate 0.89 mV, lift 0.10 mV, 10.96 and 10.64 mV at ss and fs, -40 C, VPC 0.84 V, no error |

The timer tracks slow NMOS more closely than before. At ss, -40 C, VPC 0.84 V the written 1 now flips 23.70 ns before the pulse ends against 16.55 ns, and at fs 10.13 against 9.61 ns. The fast corners lose the most. On ec06934 the column supply was half way back 11.55 ns after the clock at ff, -40 C and 17.71 ns at ff, 85 C, and with attempt 10 at 8.89 and 10.80 ns. The written 1 there flips 5.27 and 6.04 ns before the pulse ends (7.56 and 12.61 ns on ec06934), where no row sets a bound. At tt the pulse ends 18.51 ns after the clock against 20.86 ns. The disturb at ff, 85 C with VPC 0.76 V is the largest swing of a held 0 at the pulse end, which the 1 ns step of the write deck samples short (see doc/convergence.md), and it moved from 166.0 to 142.2 and back to 165.5 mV.

The planted fault of a standard-Vt I2 pull-down wrote its 1 at ss 3.1 ns after the pulse end in the CI run of e507d0a. With attempts 9 and 10 and the lvt hold, a design run of the patch (`signoff sim signoff/gurnard_ram.toml write --corner fs,ss --at temp=-40 --at vpc=0.84 --samples 0`) writes the faulty 1 at fs 0.69 ns after the pulse ends and at ss 5.69 ns before it. So write_slack still saw the fault at fs, and write_high_vpc no longer did (the faults check of the CI run of 55fde0c). With attempt 12 the same run of the patch leaves the faulty 1 unwritten at fs (write margin -1620 mV) and flips it 1.25 ns before the pulse ends at ss, so both rows see it again. The faults were not run on the attempts' own tree, nor were the mismatch samples of the write bench, the access, split and pattern decks, or any corner of reset and isolation but those in the table.

| Figures | Tree | Command |
|---|---|---|
| Before, energy and shares | ec06934 | `make energy-shares` |
| Before, write rows at tt and ff | ec06934 | `signoff sim signoff/gurnard_ram.toml write --corner ff,tt --samples 0 -j 1` |
| 9 and 10, energy | 8e6029f and 7f8e470 of the attempts' own checkout | `signoff sim signoff/gurnard_ram.toml energy --corner tt --samples 0 -j 1` |
| 9 and 10, write, hold and standby | the same | `signoff sim signoff/gurnard_ram.toml write standby --samples 0 -j 2` |
| 9 and 10, reset | the same | `signoff sim signoff/gurnard_ram.toml reset --corner fs --samples 0 -j 1` |
| 9 and 10, isolation | the same | `signoff sim signoff/gurnard_ram.toml isolation --corner ff --samples 0 -j 1` |
| 9 and 10, shares | the same | `make energy-shares` |
| 12, energy, write, hold, standby, reset and isolation | the circuits of attempt 12 | the energy bench as above, `signoff sim signoff/gurnard_ram.toml write --samples 0 -j 2` and `signoff sim signoff/gurnard_ram.toml reset standby isolation --samples 0 -j 2` |
| 12, mismatch at ff | the same | `signoff sim signoff/gurnard_ram.toml write --corner ff --at temp=85 --at vpc=0.76 --samples 40 -j 4` |
| 12, planted fault | the same with tests/cases/write_fault_pulldown_vt.patch | `signoff sim signoff/gurnard_ram.toml write --corner fs,ss --at temp=-40 --at vpc=0.84 --samples 0 -j 2` |
| 12, bank energy | the same | `signoff sim signoff/gr_bank.toml bank --corner tt --samples 0 -j 1` |
| 12, the written 0's pull-up current | a copy of the energy deck of attempt 11 at tt with the cell's node voltages and device current saved | `ngspice -b` on that copy |
| 12, the variants (40 fF alone, L 2 alone, 32 fF with L 4, and L 1 alone) | copies of the tree with that change only | the energy bench and `signoff sim signoff/gurnard_ram.toml write --samples 0 -j 2` |
| Before and 10, bank energy | ec06934 and 7f8e470 | `signoff sim signoff/gr_bank.toml bank --corner tt --samples 0 -j 1` |

These attempts were made on the standard-Vt bit-line hold. With the lvt hold as well (commit 8da00a3 of the project) the energy bench at tt gives 3.975 pJ for the read of 0000 after 1111, 3.913 pJ for the write of 0000 over 1111, 3.784 pJ for the write of 1111 over 0000 and 3.876 pJ for the read of 1111 after 0000, with no wrong bit, and write_slack is 10.28 ns at fs and 23.80 ns at ss, -40 C, VPC 0.84 V (`signoff sim signoff/gurnard_ram.toml energy write --corner tt,fs,ss --samples 0 -j 3`).

The runs are design runs outside CI on the extracted array with schematic periphery, and every ngspice log among them is free of warnings.

The shares below come from `make energy-shares` in the checkout of each attempt, on the four-access bench. "Before" is ec06934.

| Read of 0000 after 1111, VDD (pJ) | Before | 9 | 10 |
|---|---|---|---|
| gr_seq | 0.793 | 0.795 | 0.793 |
| gr_array | 0.004 | 0.004 | 0.003 |
| gr_rowdec | 0.285 | 0.285 | 0.285 |
| gr_coldec | 1.091 | 1.091 | 1.091 |
| gr_wassist | 0.023 | 0.023 | 0.020 |
| gr_timer | 0.257 | 0.257 | 0.256 |
| gr_sense, four slices | 1.000 | 0.996 | 0.999 |
| gr_wdrv, four slices | 0.036 | 0.036 | 0.036 |
| Bench, VDD | 3.486 | 3.488 | 3.486 |
| Bench, VPC | 0.497 | 0.497 | 0.498 |

| Write of 1111 over 0000, VDD (pJ) | Before | 9 | 10 |
|---|---|---|---|
| gr_seq | 1.057 | 1.057 | 1.036 |
| gr_array | 0.096 | 0.095 | 0.088 |
| gr_rowdec | 0.277 | 0.277 | 0.277 |
| gr_coldec | 0.883 | 0.883 | 0.889 |
| gr_wassist | 1.060 | 0.949 | 0.955 |
| gr_timer | 0.021 | 0.021 | 0.020 |
| gr_sense, four slices | 0.032 | 0.032 | 0.032 |
| gr_wdrv, four slices | 0.494 | 0.494 | 0.491 |
| Bench, VDD | 3.916 | 3.803 | 3.770 |
| Bench, VPC | 0.015 | 0.015 | 0.015 |

| Write of 0000 over 1111, VDD (pJ) | Before | 9 | 10 |
|---|---|---|---|
| gr_seq | 0.923 | 0.923 | 0.902 |
| gr_array | 0.394 | 0.384 | 0.346 |
| gr_rowdec | 0.263 | 0.263 | 0.264 |
| gr_coldec | 0.868 | 0.867 | 0.866 |
| gr_wassist | 1.133 | 1.077 | 1.066 |
| gr_timer | 0.023 | 0.023 | 0.024 |
| gr_sense, four slices | 0.056 | 0.056 | 0.052 |
| gr_wdrv, four slices | 0.124 | 0.124 | 0.124 |
| Bench, VDD | 3.780 | 3.712 | 3.658 |
| Bench, VPC | 0.266 | 0.266 | 0.261 |

| Read of 1111 after 0000, VDD (pJ) | Before | 9 | 10 |
|---|---|---|---|
| gr_seq | 0.623 | 0.623 | 0.623 |
| gr_array | 0.191 | 0.191 | 0.191 |
| gr_rowdec | 0.300 | 0.300 | 0.300 |
| gr_coldec | 1.116 | 1.116 | 1.116 |
| gr_wassist | 0.034 | 0.034 | 0.031 |
| gr_timer | 0.253 | 0.253 | 0.253 |
| gr_sense, four slices | 1.116 | 1.119 | 1.124 |
| gr_wdrv, four slices | 0.036 | 0.036 | 0.036 |
| Bench, VDD | 3.664 | 3.665 | 3.671 |
| Bench, VPC | 0.200 | 0.200 | 0.200 |

| VPC drawn (pJ) | Before | 9 | 10 |
|---|---|---|---|
| Read of 0000 after 1111, gr_sense, four slices | 0.456 | 0.456 | 0.456 |
| Read of 0000 after 1111, gr_array | 0.058 | 0.057 | 0.057 |
| Read of 0000 after 1111, gr_wassist | 0.001 | 0.001 | 0.001 |
| Write of 1111 over 0000, gr_sense, four slices | 0.004 | 0.004 | 0.004 |
| Write of 1111 over 0000, gr_array | 0.024 | 0.024 | 0.024 |
| Write of 1111 over 0000, gr_wassist | 0.002 | 0.002 | 0.002 |
| Write of 0000 over 1111, gr_sense, four slices | 0.200 | 0.200 | 0.196 |
| Write of 0000 over 1111, gr_array | 0.072 | 0.072 | 0.073 |
| Write of 0000 over 1111, gr_wassist | 0.009 | 0.008 | 0.007 |
| Read of 1111 after 0000, gr_sense, four slices | 0.176 | 0.177 | 0.176 |
| Read of 1111 after 0000, gr_array | 0.028 | 0.029 | 0.028 |
| Read of 1111 after 0000, gr_wassist | 0.000 | 0.000 | 0.000 |

### The bank

The bank deck gave 4.723 pJ for its first read of 1111 with attempt 10, against 4.499 pJ on ec06934, while its other accesses fell: the write of 1111 over 0000 from 4.394 to 4.274 pJ, the read of 0000 after 1111 from 4.443 to 4.300 pJ and the read of 1111 after 0000 from 4.096 to 3.967 pJ (design runs of ec06934 and 7f8e470, `signoff sim signoff/gr_bank.toml bank --corner tt --samples 0 -j 1`, extracted arrays). The first read of 1111 and the read of 0000 after 1111 are the first accesses of arrays 1 and 3. The output latches of the sense slices start from the operating point, where each may settle either way, and the initial solutions in the two run.log files have them the other way round. On ec06934 the latches of array 1 started at 1 and those of array 3 at 0, and with attempt 10 at 0 and 1. The first read of 1111 therefore now flips its four output latches and drivers, and the read of 0000 after 1111 no longer does. In 1 ns bins of the VDD power, the first read gained 0.41 pJ from 4 to 6 ns after its clock edge, when SAE fires, and the read of 0000 after 1111 lost 0.25 pJ there. A copy of the deck of attempt 10 with .nodeset on the 32 output latch nodes at the values of the ec06934 run, to compare like with like, ran for over half an hour against 8 minutes for the bench and was stopped, so we have no like-for-like bank figure. By the letter of the listed miss, the bank's figure is 0.224 pJ worse. We put that down to the start of the latches and not to the circuit, because neither change acts in a read and the four bank accesses together fell from 17.432 to 17.264 pJ, but the row needs a bank deck that starts its output latches at a known state before that can be shown. With the lvt bit-line hold as well, the CI run of 55fde0c gives 4.719 pJ for the first read of 1111, 4.277 pJ for the write of 1111 over 0000, 4.451 pJ for the read of 0000 after 1111 and 3.965 pJ for the read of 1111 after 0000. We did not look into which latches that run started at. With attempt 12 the bank deck gives 4.609 pJ for the first read of 1111, 4.222 pJ for the write of 1111 over 0000, 4.451 pJ for the read of 0000 after 1111 and 3.965 pJ for the read of 1111 after 0000 (design run); only the write moves, and the first read of 1111 is 0.110 pJ below the CI run of 55fde0c, which we did not trace either.

## Where it goes now

The read of 0000 after 1111 is the costliest access, at 3.975 pJ. Attempts 9 to 12 do not act in a read, and its shares are those of the share run of attempt 10. The largest are gr_coldec (1.09 pJ, the select, its complement, the reference select and reference enable of the idle half), the four sense slices (1.00 pJ from VDD and 0.46 pJ from VPC), the sequencer (0.79 pJ) and gr_rowdec and gr_timer (0.29 and 0.26 pJ).

The write of 0000 over 1111 follows at 3.825 pJ. Before attempt 12 its largest shares were gr_wassist (1.07 pJ), the sequencer (0.90 pJ), gr_coldec (0.87 pJ) and gr_array (0.35 pJ), and it draws 0.27 pJ from VPC when its bit-lines and data-lines are restored. Most of gr_wassist's share is the column supply of the written half, with the QB nodes of its held 0s (see Floor), and the timer capacitor, and most of gr_array's is the written 0s' I1 pull-ups until the pulse ends. Attempt 12 has no share run of its own. The write wait of gr_coldec is the other timer that a write swings rail to rail, about 32 fF or 0.10 pJ. Its starved device already sits below the WE switch, and in a deck of the wait alone a smaller capacitor with a longer device shortened the wait (4.4 ns at tt with 32 fF and L 6, 3.2 ns with 18 fF and L 10 or 14, 2.3 ns with 16 fF and L 16), because the charge shared at the switch grows with the device. We left it as it is.

## Floor

The nets that an access must swing set a floor under the array's part of it. We estimated it from the gate areas of spice/gr_cell.sp and spice/gr_array.sp at 8.3 fF/um2 and from the extracted wiring of the present layout, at tt, 1.8 V.

| Net | Devices | Wire, present layout | Energy an access |
|---|---|---|---|
| Select CSB and its complement CS | 64 access gate pairs and 16 switch and hold gates, about 140 fF | 90 to 99 fF and 21 to 25 fF | about 0.85 pJ |
| Reference select and enable of the idle half (reads) | 4 switch and hold gates, about 10 fF | 68 to 69 fF and 29 fF | about 0.35 pJ |
| Word-line | 16 pass drains and 4 access gates, about 15 fF | 15 fF | about 0.10 pJ |
| Column supply of the written half (writes) | 28 QB nodes of held 0s at about 10 fF each and 32 pull-up sources | 37 to 51 fF | about 0.6 pJ for the 1 V drop |

A select's devices outweigh its wire, and the wire left would shrink only with a shorter column. At about 0.1 fF/um a select needs some 40 fF of wire at the least, for 16 rows of 4.98 um in each of four slices and one bus track across them, against the 90 to 99 fF drawn. With that wire the floor of these nets is about 1.1 pJ for a read and 1.4 pJ for a write, and with the present wire about 1.3 and 1.55 pJ, against the 4 pJ limit. The rest of an access is the sequencer, the sense slices, the timer and the write drivers, which do not follow the pitch.
