# gurnard-ram datasheet

gurnard-ram is a 256-bit static RAM macro (64 words of 4 bits) on SKY130 for an always-on sensor-node microcontroller, where it keeps calibration and event state. It is built from a column-gated single-ended 7T cell. A word-line reaches the access gate of one cell per slice only, so an access moves one bit-line for each output bit, and every other bit-line stays parked at VPC, a 0.8 V supply from the chip's regulator. A '0' is read against a reference cell of half the read current with a StrongARM latch per slice, and a write lowers the column supply of the written column for a short pulse (write assist). A synchronous sequencer, gr_seq, times each cycle from one clock edge.

At this stage the cell array gr_array is drawn and extracted, and the periphery (decoders, timer, sense, write drivers and write assist) is schematic. The sequencer is synthesised to sky130_fd_sc_hd cells and simulated as transistors in the macro benches.

## Pins

| Pin | Direction | Function |
|---|---|---|
| CLK | input | Clock, 10 MHz, duty 40 to 60 %. A cycle starts on the rising edge, and the clock stops low. |
| RSTN | input | Asynchronous reset of the sequencer, active low. It closes an open access at once. |
| CEN | input | Chip enable, active low, sampled on the rising edge |
| WEN | input | Write enable, active low, sampled on the rising edge |
| A[5:0] | input | Word address. A[5:2] pick the row, A[1:0] the column in each slice, and A[1] the half. |
| D[3:0] | input | Write data, sampled on the rising edge |
| Q[3:0] | output | Read data, valid 12 ns after the rising edge and held until the next read |
| VDD | supply | 1.62 to 1.98 V |
| VPC | supply | 0.76 to 0.84 V, precharge and hold level of the bit-lines and data-lines. It must source and sink (see Supplies). |
| VSS | supply | Ground |

In the benches each input is driven from a source through a kit buffer, and each Q drives a kit flip-flop input and 20 fF.

## Operation

A cycle with CEN high at the rising edge does nothing below the sequencer. With CEN low, gr_seq registers WEN, A and D and raises WLE, CSE and RDEN (read) or WE (write), and DLPRE releases the data-lines of every slice. The row decoder raises one word-line and the column decoder lowers one select (CSB), so one access gate per slice opens. Everything closes when CLK falls: the selects return high, every access gate is grounded, and the bit-lines and data-lines return to VPC during the low phase.

In a read the selected bit-line joins its half's data-line, and the data-line of the idle half takes the dummy bit-line and its reference cell. A stored '0' pulls its data-line below the reference and a '1' lifts it above. The timer gr_timer, a replica read path started when a select falls, raises SAE, and each latch decides and sets Q, which holds until the next read.

In a write the write driver takes the selected data-line to VDD or VSS. gr_wassist first pulls the column supply of the written select group and row half down towards VPC, and gr_coldec holds the selects shut until the supply is on its way down. The select then opens, the cell flips, and the column supply returns to VDD at the end of the pulse. A '1' must flip while the supply is low, and a '0' completes when the supply returns.

### Timing

Times are from the rising edge of CLK at the pin source. The benches run a 100 ns cycle with a 50 % duty and change every input at the falling edge, 50 ns from the rising edge on either side.

```
              0   1.1                  8.4 ns (read, ss, -40 C)              50 ns
              |   |                    |                                      |
CLK       ____/-------------------------------------------------------------\_________
CEN, WEN,
A, D      ======= held from the previous falling edge ======================X== next ==

Read
WLE, RDEN ________/---------------------------------------------------------\_________
CSB (sel) --------------\___________________________________________________/---------
SAE       ________________________/-----------------------------------------\_________
Q         ======= previous ===============X======= new word, held ====================

Write                         9.6                  33.0 ns (ss, -40 C, VPC 0.84 V)
                              |                     |
WLE, WE   ________/---------------------------------------------------------\_________
VCS (sel) ------------\_____________________________/---------------------------------
CSB (sel) -------------------\______________________________________________/---------
cell Q    ====== old ========X======= new ===============================================
```

| Figure | Value | Corner | Source | Run |
|---|---|---|---|---|
| CLK to WLE | 1.08 ns | ss, -40 C | extracted array | CI run |
| Access gate to SAE | 3.32 ns | ss, -40 C | extracted array | CI run |
| CLK to Q, read | 8.37 ns (limit 12 ns) | ss, -40 C | extracted array | CI run |
| CLK to Q, read | 8.65 ns (limit 12 ns) | ss, 85 C | extracted array | CI run |
| Select opens in a write | 9.6 ns | ss, -40 C, VPC 0.84 V | extracted array, write bench | design run of the circuits of this revision |
| End of the assist pulse (column supply half way back to VDD) | 33.0 ns | ss, -40 C, VPC 0.84 V | extracted array, write bench | design run of the circuits of this revision |
| Written '1' flips before the pulse ends | 19.6 ns | ss, -40 C, VPC 0.84 V | extracted array, write bench | design run of the circuits of this revision |

The write uses about 33 ns of the high phase at ss, and a '0' completes only when the column supply returns. The benches run the clock at 50 % duty only, so a 40 % duty (40 ns high phase) is not simulated.

## Supplies

### Power-up order

VDD must be up before VPC, and VPC must never exceed VDD by more than 0.3 V. Then RSTN is held low with CEN high until both supplies have settled, so that the sequencer starts with every access enable low. The cell contents after power-up are undefined. Every bench starts from its supplies at their final values, holds RSTN low for the first 150 ns with the clock running from 100 ns, and makes its first access on the edge at 200 ns. Ramped supplies are not simulated, so the order above is the architecture's rule and not a simulated result.

### VPC sources and sinks

VPC is not only a load. A write pulls the column supply of the written group from VDD down towards VPC through gr_wassist's drop devices, and that charge flows into VPC. The bit-lines and data-lines driven to VDD in a write are also restored to VPC afterwards. Reads, in contrast, draw from VPC to restore lines that were pulled low. VPC must therefore be fed from a supply that sinks as well as sources.

We computed the charge per access from the energy bench, integrating the VPC source current over the 100 ns after each named clock edge with `tools/vpc_sink.tcl` (`make vpc-sink`). Current into the source counts as sunk. The figures come from the datasheet runs of the energy bench (see Results), on the extracted array with schematic periphery. At tt the run's energies equal those of the CI run to three digits.

| Access | Corner | Drawn from VPC (pC) | Sunk into VPC (pC) | Net sunk (pC) |
|---|---|---|---|---|
| Read of 0000 after 1111 | tt, 1.8 V, 25 C, VPC 0.80 V | 0.719 | 0.014 | -0.705 |
| Write of 1111 over 0000 | tt | 0.028 | 1.134 | 1.106 |
| Read of 1111 after 0000 | tt | 0.314 | 0.059 | -0.255 |
| Read of 0000 after 1111 | ss, 1.62 V, -40 C, VPC 0.76 V | 0.762 | 0.007 | -0.756 |
| Write of 1111 over 0000 | ss | 0.012 | 0.881 | 0.870 |
| Read of 1111 after 0000 | ss | 0.399 | 0.041 | -0.359 |
| Read of 0000 after 1111 | ff, 1.98 V, 85 C, VPC 0.84 V | 0.766 | 0.034 | -0.732 |
| Write of 1111 over 0000 | ff | 0.021 | 1.396 | 1.375 |
| Read of 1111 after 0000 | ff | 0.304 | 0.081 | -0.223 |

A write of 1111 over 0000 returns 1.13 pC to VPC at tt and 1.40 pC at ff, so back-to-back writes at 10 MHz push 11.3 uA and 14.0 uA into it on average. Of the corners run, ff needs the most, 1.40 pC a write cycle, and sf and fs were not run. Most of that charge is the column supply, which carried about 0.7 pF on the first layout and falls from VDD towards VPC in every write (doc/energy.md), so the charge grows with VDD - VPC. These sink figures are of the first layout. The split column supply of this revision swings about half of it, and the sink charge has not been rerun. A read draws up to 0.76 pC, so a mix of reads and writes nets out in part, but the regulator must still take the charge of a run of writes. With a regulator that only sources and 100 pF on its pin, `make vpc-source-only` saw VPC rise to 0.955 V after the 64 writes of the pattern deck at tt, 0.115 V above the top of its range (schematic array, design run, as the README gives it).

## Reset during a write

RSTN clears the sequencer's access enables at once, so WLE, CSE and WE fall whatever the clock is doing. The address and data registers have no reset. A reset that falls inside a write can leave the word being written at its old value, its new value or in between, and every other word keeps its value. After such a reset, the word of the interrupted write must be treated as unknown and written again.

The row reset_in_write holds this at fs, 1.62 V, -40 C, the write corner. The reset deck makes three writes, each with every bit opposite to its preset value, and lowers RSTN 3, 5 and 8 ns after their clock edges. No cell outside the written words changed (0 bits, extracted array, CI run). In the schematic runs of doc/reset_in_write.md the resets at 3 and 5 ns left their words at the old value and the reset at 8 ns came after the new value was written, at fs and at tt alike.

## Results

The corners are those of the specification.

| Corner | Process | VDD | Temperature | VPC | Resistors and capacitors |
|---|---|---|---|---|---|
| tt | tt | 1.8 V | 25 C | 0.80 V | typical |
| ss | ss | 1.62 V | -40 C | 0.76 V | high |
| ff | ff | 1.98 V | 85 C | 0.84 V | low |
| sf | sf (NMOS fast, PMOS slow) | 1.62 V | -40 C | 0.84 V | typical |
| fs | fs (NMOS slow, PMOS fast) | 1.62 V | -40 C | 0.76 V | typical |

Note that the figures of this section and of the plots come from the first layout of gr_array (a 7.65 um cell, one column supply for each select group), the first read timer and the first sequencer netlist, unless a row says "this revision". The energy work since then (doc/energy.md) narrowed the cell, split the column supplies by row half and changed the timer and the sequencer, and the CI run of this revision reruns every row, as the README gives it.

The "CI run" is `bash .ci/run` on a clean clone of commit 43c031f, as the README names it. Its macro benches run the extracted gr_array (capacitance with coupling) with schematic periphery. Rows that are not met stand in the project's pending list, and they are printed as not met here.

The "datasheet runs" are design runs made for this datasheet outside CI, each `signoff sim signoff/gurnard_ram.toml BENCH --corner C --samples 0 -j 1` with the temperatures given beside its table, on the extracted array with schematic periphery. The access runs at ss and tt and the energy run at tt started on commit 0a84434, and the others on commit 8bebf20, which changed neither the circuits nor the access, energy and standby decks. The split ran on the split deck of 8bebf20, in which `.ic` sets Q alone. Every ngspice log of these runs was read, and none holds a warning, a timestep message or a failed measure.

| Row | Limit | Figure | Corner | Source | Run | Status |
|---|---|---|---|---|---|---|
| pattern | 0 bit errors | 0 | tt, ss, sf, fs | extracted array | CI run (10 ns largest step) and 2 ns runs of commit 20bf182 (tt, ss, fs) | met |
| pattern | 0 bit errors | 0 with the 2 ns step, 12 with the 10 ns step of the CI run | ff | extracted array | 2 ns run of commit 20bf182 | met with the 2 ns step, failed in the CI run |
| pattern_inverse | 0 bit errors | 0 | tt | extracted array | CI run and 2 ns run of commit 20bf182 | met |
| isolation | 50 mV | 4.47, 7.89, 7.77, 6.44, 7.29 mV (lvt bit-line hold) | tt, ss, ff, sf, fs | extracted array | CI run of 55fde0c (README) | met |
| isolation_errors | 0 bits | 0 | every corner | extracted array | CI run | met |
| isolation_high_vpc, isolation_errors_high_vpc | 50 mV, 0 bits | 10.96 and 10.64 mV, 0 bits | ss and fs, 1.62 V, -40 C, VPC 0.84 V | extracted array | CI run of 55fde0c (README) | met |
| isolation_gate | 100 mV | 1.36 mV at most | ff | extracted array | CI run | met |
| assist_gate_lift | 200 mV | 8.65 mV at most | tt | extracted array | CI run | met |
| access | 12 ns | 8.37 ns | ss, -40 C | extracted array | CI run | met |
| access | 12 ns | 8.65 ns | ss, 85 C | extracted array | CI run | met |
| energy | 4 pJ | 3.975 pJ, read of 0000 after 1111 (write of 0000 over 1111 3.825 pJ, write of 1111 over 0000 3.765 pJ, read of 1111 3.876 pJ), this revision; 3.980 pJ for that read with reltol 1e-4 and a tenth of the step | tt | extracted array | CI run of 4b8f759 (README), strict design run | met in both |
| energy_errors | 0 bits | 0 | tt | extracted array | CI run | met |
| standby | 2 uA | 0.658 uA, all cells 1 (0.229 uA all 0) | ff | extracted array | CI run | met |
| standby_stretch | 0.5 uA | 0.658 uA | ff | extracted array | CI run | missed (stretch) |
| split | 60 mV | 168.2 mV, worst of 40 | ss, -40 C | extracted array | CI run | met |
| split | 60 mV | 161.9 mV, worst of 40 | ss, 85 C | extracted array | CI run | met |
| split_skewed | 60 mV | 250.9 and 225.2 mV (sf), 184.4 and 178.0 mV (fs), at -40 and 85 C | sf, fs | extracted array | CI run | met |
| offset | 12 mV sigma | 8.15 mV | tt | schematic | CI run | met |
| offset_ss | 12 mV sigma | 8.64 and 8.65 mV | ss, -40 and 85 C | schematic | CI run | met |
| retention | 0 flips at VDD 1.1 V for 10 us | 0 | every corner | extracted array | CI run | met (stretch) |
| write, write_hold | Q - QB above 0 | every written cell at its new value and every other cell kept, 1619.6 mV worst | every corner, -40 and 85 C | extracted array | CI run | met |
| write_high_vpc, write_mismatch, write_hold_mismatch | Q - QB above 0 | written and kept, none of 40 fails | ss and fs, -40 C, VPC 0.84 V | extracted array | CI run | met |
| write_mismatch_low_vpc, write_hold_mismatch_low_vpc | Q - QB above 0 | none of 40 fails | fs, -40 C, VPC 0.76 V | extracted array | CI run | met |
| write_hold_low_vpc | Q - QB above 0 | kept | ff, 85 C, VPC 0.76 V | extracted array | CI run | met |
| write_disturb | 200 mV | 101.9 mV at most | ff, 85 C | extracted array | CI run | met |
| reset_in_write | 0 bits | 0 | fs | extracted array | CI run | met |
| bitline_cap | 21 fF | 19.22, 19.40, 18.59 fF | tt, ss, ff | extracted | CI run (gr_array configuration) | met |
| cell_read, cell_read1 | above 0 | 116.7 mV (sf, 85 C, VPC 0.84 V), 124.0 mV (fs, -40 C, VPC 0.76 V) | sf, fs | schematic cell | CI run | met |
| cell_read_sigma | 0.222 sigma/mean | 0.085 | sf, 85 C, VPC 0.84 V | schematic cell | CI run | met |
| ref_ratio | 0.5 | 0.475 | fs, -40 C, VPC 0.84 V | schematic cell | CI run | met |
| cell_current | 3 uA | 20.5 uA | ss, 85 C | schematic cell | CI run | met |
| cell_leakage | 4 nA | 3.64 nA | ff | schematic cell | CI run | met |
| model_energy | 15 % | none recorded | every corner | model against transistors | none | in the pending list |
| model_access | 12 ns | none recorded | ss | model | none | no recorded run |
| logic | 0 failures | none recorded | | RTL with the model, Icarus | none | no recorded run (the reset test runs in `make test-rtl`) |
| flow_violations | 0 violations | 0 | | routed sequencer | `make flow` on commit 0a84434 with the flow added (doc/flow.md) | met in that run |
| flow_slack_slow | 0 ns, 5 % derate | 0.623 ns | slow Liberty corner | routed sequencer, OpenRCX parasitics | as above | met in that run |
| flow_slack_fast | 0 ns, 5 % derate | 0.264 ns | fast Liberty corner | routed sequencer, OpenRCX parasitics | as above | met in that run |

The real-number model (doc/model.md) agrees with the transistors on the costliest access within 5.8 to 8.7 % at the five corners, and gives 8.27 ns of access at ss (design runs of commit 0ebe46f, `signoff sim signoff/gurnard_ram.toml model`). The tables below come from the transistors, not from the model. The flow figures come from a design run, not from CI.

### Access time against temperature

Clock to valid output of the access bench (every read of its schedule, latest bit) at ss, tt and ff, each with its own supply and VPC and the temperature set to -40, 25 and 85 C. These are datasheet runs, `signoff sim signoff/gurnard_ram.toml access --corner C --at temp=-40,25,85 --samples 0 -j 1` (`make plot-access`), on the extracted array with schematic periphery. The limit applies at ss alone, and the ss figures at -40 and 85 C equal those of the CI run.

![Access time against temperature](access_temperature.png)

| Corner | Temperature | CLK to Q (ns) | CLK to WLE (ns) | Access gate to SAE (ns) |
|---|---|---|---|---|
| ss, 1.62 V | -40 C | 8.366 | 1.077 | 3.321 |
| ss, 1.62 V | 25 C | 8.486 | 0.993 | 3.578 |
| ss, 1.62 V | 85 C | 8.647 | 0.939 | 3.814 |
| tt, 1.8 V | -40 C | 4.831 | 0.602 | 1.783 |
| tt, 1.8 V | 25 C | 5.095 | 0.602 | 1.989 |
| tt, 1.8 V | 85 C | 5.419 | 0.607 | 2.210 |
| ff, 1.98 V | -40 C | 3.304 | 0.422 | 1.089 |
| ff, 1.98 V | 25 C | 3.567 | 0.429 | 1.239 |
| ff, 1.98 V | 85 C | 3.884 | 0.440 | 1.430 |

The access time rises with temperature at every corner. The interval from the access gate to SAE, which the replica timer sets, grows by 0.49, 0.43 and 0.34 ns from -40 to 85 C at ss, tt and ff, which is most of the rise, and at ss the sequencer's clock to WLE falls slightly as it warms.

### Energy by access type

Energy of the accesses of the energy bench, with every address bit and WEN toggling, from VDD and VPC together. Charge returned to VPC is not credited. These are datasheet runs, `signoff sim signoff/gurnard_ram.toml energy --corner C --samples 0 -j 1` (`make plot-energy`), on the extracted array with schematic periphery. The limit applies at tt, where the run repeats the CI run's figures.

![Energy by access type](energy_access.png)

| Access | Corner | VDD (pJ) | VPC (pJ) | Total (pJ) | Limit |
|---|---|---|---|---|---|
| Read of 0000 after 1111 | tt, 1.8 V, 25 C, this revision | 3.476 | 0.499 | 3.975 | 4 pJ, met |
| Write of 1111 over 0000 | tt, this revision | 3.749 | 0.017 | 3.765 | 4 pJ, met |
| Write of 0000 over 1111 | tt, this revision | 3.555 | 0.270 | 3.825 | 4 pJ, met |
| Read of 1111 after 0000 | tt, this revision | 3.672 | 0.204 | 3.876 | 4 pJ, met |
| Read of 0000 after 1111 | tt, first layout | 4.413 | 0.570 | 4.983 | 4 pJ, not met |
| Write of 1111 over 0000 | tt, first layout | 5.285 | 0.022 | 5.307 | 4 pJ, not met |
| Read of 1111 after 0000 | tt, first layout | 4.600 | 0.250 | 4.850 | 4 pJ, not met |
| Read of 0000 after 1111 | ss, 1.62 V, -40 C | 3.351 | 0.576 | 3.927 | none |
| Write of 1111 over 0000 | ss | 3.995 | 0.009 | 4.003 | none |
| Read of 1111 after 0000 | ss | 3.474 | 0.303 | 3.777 | none |
| Read of 0000 after 1111 | ff, 1.98 V, 85 C | 6.226 | 0.636 | 6.862 | none |
| Write of 1111 over 0000 | ff | 8.237 | 0.017 | 8.254 | none |
| Read of 1111 after 0000 | ff | 6.518 | 0.254 | 6.773 | none |

The energy row judges the costliest access at tt. On this revision that is the read of 0000 after 1111, at 3.975 pJ, and its largest shares are gr_coldec, the sense slices and the sequencer (doc/energy.md). The write of 0000 over 1111 follows at 3.825 pJ, of which 0.270 pJ comes from VPC as its bit-lines and data-lines are restored. With reltol 1e-4 and a tenth of the largest step the read takes 3.980 pJ and that write 3.915 pJ (doc/convergence.md). The rows marked "this revision" are a design run of the circuits of this revision, `signoff sim signoff/gurnard_ram.toml energy --corner tt --samples 0`, and match the CI run of 4b8f759. The ss and ff rows above are from the first layout and its three accesses, and the plot has not been redrawn since.

### Standby against temperature

Current from VDD and VPC together with the clock stopped low, for a macro holding all 0 and one holding all 1, at ff, 1.98 V, VPC 0.84 V. These are datasheet runs, `signoff sim signoff/gurnard_ram.toml standby --corner ff --at temp=-40,25,85 --samples 0 -j 1` (`make plot-standby`), on the extracted array with schematic periphery. The figure at 85 C equals that of the CI run.

![Standby against temperature](standby_temperature.png)

| Temperature | All 0 (uA) | All 1 (uA) | Limit | Stretch |
|---|---|---|---|---|
| -40 C | 0.0057 | 0.0056 | 2 uA, met | 0.5 uA, met |
| 25 C | 0.0146 | 0.0364 | 2 uA, met | 0.5 uA, met |
| 85 C | 0.229 | 0.658 | 2 uA, met | 0.5 uA, missed |

The limits apply at 85 C. The current rises about eighteenfold from 25 to 85 C with every cell at 1, mostly through the lvt pull-up of I2 that the write needs, which leaks about 1.7 nA a cell holding 1 at ff, 85 C (as the pending list gives it). Standby was not run at the other corners.

### Data-line split over 40 samples

Data-line split from the reference at SAE for a read of each value in both halves of every slice, at ss, 1.62 V, -40 C, VPC 0.76 V, with 40 mismatch samples. This is a datasheet run, `signoff sim signoff/gurnard_ram.toml split --corner ss --at temp=-40 --samples 40 -j 2` (`make plot-split SPLIT_JOBS=2`), on the extracted array with schematic periphery. It took 3747 s of CPU. Its worst sample equals the CI run's 168.2 mV.

![Split over 40 samples](split_histogram.png)

| Split of the weaker value (mV) | Samples |
|---|---|
| 160 to 170 | 1 |
| 170 to 180 | 8 |
| 180 to 190 | 10 |
| 190 to 200 | 15 |
| 200 to 210 | 5 |
| 210 to 220 | 1 |

| Figure | Worst | Mean | Sigma | Nominal |
|---|---|---|---|---|
| split, the row's figure (limit 60 mV) | 168.2 mV | 189.2 mV | 10.9 mV | 202.5 mV |
| Split of a read '0' | 168.2 mV | 189.2 mV | 10.9 mV | 202.5 mV |
| Split of a read '1' | 302.4 mV | 347.5 mV | 20.7 mV | 335.7 mV |

The '0' sets the figure in every sample, because a '1' lifts its bit-line above VPC while the reference line falls. The worst sample clears the 60 mV limit by 108 mV, about ten sigma. The run at 85 C was not repeated here (CI run, 161.9 mV).

### Open items

These rows stood in the project's pending list when this datasheet was written.

| Item | State |
|---|---|
| bank | the bank's row stands open (see Bank) |
| standby_stretch | 0.724 uA against the 0.5 uA stretch, missed (this revision) |
| write_sigma | every sample writes, but the write bench gives no sigma figure for the written '1' |
| crossings | the pattern, energy and standby decks were not run at the crossings of the ranges, and the split has no mismatch run there; the isolation deck gives 11.38 mV at worst there (ss, 1.62 V, -40 C, low resistors and capacitors, VPC 0.84 V, doc/crossings.md) |
| pattern_time | the whole CI run takes longer than its hour (6496 s for the landing run of commit a9e2e0e) |

## Layout

![gr_array](gr_array_layout.png)

gr_array is drawn in Magic (`make array-layout`, picture by `make array-picture`). It has 24 columns (16 data and 8 dummy) by 16 rows, at a cell pitch of 4.10 um by 4.98 um, and its outline is 102.0 um by 115.4 um (11,769 um2), with the bus of the upper column supplies above the rows. It has no DRC violation in Magic or in the kit's KLayout deck, and LVS matches its 2016 devices and 71 ports (doc/gr_array_layout.md). The periphery and the sequencer are not drawn, so the macro has no outline yet.

## Bank

gr_bank is a 1 kbit bank of four gr_core arrays behind one bank sequencer. Its ports are those of gurnard_ram with two more address bits.

| Pin | Direction | Function |
|---|---|---|
| CLK, RSTN, CEN, WEN, D[3:0] | input | As in the macro |
| A[7:0] | input | A[7:6] pick the array, and A[5:0] the word in it as in the macro |
| Q[3:0] | output | Read data of the array last read, held until the next read |
| VDD, VPC, VSS | supply | As in the macro, with the same power-up order and the same need for a VPC that sinks |

Only the addressed array sees WLE, CSE, RDEN and WE, so the other three stay idle with their lines at VPC. Q is steered by a copy of A[7:6] that loads on reads only, so Q holds across writes and idle cycles, as the macro's does. The bank's bench reads one array and writes another. The bank is not signed off yet. Its figures are kept in doc/bank.md, and none is given here.

## Plots

The make targets below run the sweeps of this datasheet and write their tables to build/plots. The datasheet runs were these commands with the output in a scratch folder, except that the split ran with `SPLIT_JOBS=2`. They run one deck at a time, so `make -j2 plots` uses two cores.

| Target | Runs | Table |
|---|---|---|
| `make plot-access` | access at ss, tt and ff, each at -40, 25 and 85 C | build/plots/access.dat |
| `make plot-energy` | energy at tt, ss and ff (`ENERGY_CORNERS`) | build/plots/energy.dat |
| `make plot-standby` | standby at ff, at -40, 25 and 85 C | build/plots/standby.dat |
| `make plot-split` | split at ss, -40 C, 40 samples | build/plots/split.dat |
| `make vpc-sink` | the energy runs, then tools/vpc_sink.tcl on each | build/plots/vpc_sink.txt |
| `make plot-tables` | none, tables from the runs already in build/plots (or `PLOTS=folder`) | all of the above |

Each plot target then draws its PNG into doc/ with gnuplot (tools/draw_plots.tcl), and `make plot-draw PLOTS=folder` draws all four from tables already made. The PNGs here were drawn from the tables of the datasheet runs above. The layout picture comes from `make array-picture` with KLayout.
