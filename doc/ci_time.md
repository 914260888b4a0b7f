# Run time of the macro decks

The macro decks used to carry `.options reltol=1e-4`, and the two pattern decks ran the sequencer through d_cosim, where ngspice lowers trtol from 7 to 1 for the whole circuit as soon as it holds an XSPICE device ("Reducing trtol to 1 for xspice 'A' devices" in the log). Together these cost the pattern deck 3799 s of CPU at tt. KLU was already in use in every deck, through the `[spice] options` key of the configuration.

## Where the time goes

We timed a short copy of the pattern deck (8 writes and 8 reads, 1.8 us) at tt on one core, one change at a time, on the same netlist. The device load takes three quarters of the transient time, so the time follows the Newton iterations. Most time points fall in the 10 ns after each clock edge, and at the default tolerances a third of them sit at the largest step between edges.

| Deck | CPU | Accepted points | Rejected points |
|---|---|---|---|
| committed (reltol 1e-4, d_cosim at trtol 1, largest step 2 ns) | 642 s | 8115 | 2972 |
| d_cosim with trtol back at 7 (`set xtrtol=7`) | 380 s | 4374 | 1418 |
| default reltol | 348 s | 3811 | 1091 |
| both | 215 s | 2084 | 293 |
| both, largest step 10 ns | 192 s | 1552 | 317 |
| sequencer as kit-cell transistors, default tolerances | 210 s | 1998 | 278 |

Every one of these read all 8 words back right. The save lists of the macro decks now hold only the nodes that their measurements read.

## d_cosim at the default trtol

The whole pattern deck through d_cosim at trtol 7, default reltol and a 10 ns largest step took 882 s at tt and read every word right, but ngspice printed "time reversal ... in Icarus Shim VPI!" three times, 64 to 74 ps after the clock edges at 4.5, 5.3 and 6.1 us. A step rejected after Icarus had advanced crossed back over the edge, and signoff voids such a run. The pattern decks therefore run the synthesised sequencer as transistors, with the default trtol and no XSPICE device. The reset deck keeps d_cosim at trtol 1, because it is short.

## Default tolerances against reltol 1e-4

On the working tree with the select-started timer, the stronger reference select drivers and the extracted wire loads, the decks at the default tolerances read some words wrong. We reran some of them with `.options reltol=1e-4` added to the very netlist that signoff had written. Those read every word right. The energy moved by 2.3% and the nominal split by 18 mV, both upward at the default tolerances.

| Bench, corner | Default tolerances | reltol 1e-4, same netlist |
|---|---|---|
| access, ss, 85 C | word 58 (0000) read as 1111, no figure | 8.93 ns, 215 s |
| isolation, ss | 20.0 mV, bit 3 of word 63 read as 1 in its second read, 206 s | 23.35 mV, no read error, 345 s |
| isolation, tt | 6.4 mV, bits 2 and 3 of word 63 read as 1 | not run |
| energy, tt | 5.271 pJ (read of 0000 4.969 pJ), no read error, 110 s | 5.151 pJ (4.851 pJ), no read error, 191 s |
| pattern, tt | 51 bits wrong, the 0000 words read as 1111, 1178 s | not run |
| pattern, ss | 28 bits wrong, the 0000 words read as 1111, 1335 s | not run |
| split, ss, 85 C | 183.1 mV | 165.2 mV, 93 s |
| reset, fs | no flip, every written word ends old, 168 s | the same, 246 s |

In the access run SAE rose 8.5 ns after the clock, all four latches resolved to 1, and the output was still high at the next edge. In the isolation run the bit-line of the cell fell the same way in both reads of word 63, so the cell held its value and the latch decided differently. ## Step guard over the sense

The wrong reads came from the time step, not from the latch. In the access run at ss, 85 C the solver took steps of 0.4 ns (206.41, 206.82 and 207.23 ns) straight through a regeneration of about 100 ps, and the trapezoidal rule with a step that long turns the growing difference of OA and OB over, so the latch resolved the wrong way with 246 mV at its inputs. At reltol 1e-4 the same netlist took steps of 20 to 40 ps there. The latch nodes carry a few fF, so their charges sit below ngspice's charge tolerance and never limit the step.

Every macro deck and the split deck now hold a step guard, a dummy source through 1 MOhm with a corner every 100 ps from 3 to 11 ns after each read edge. ngspice lands on every corner and restarts its step small after each one, so the step stays near 40 ps wherever SAE can fire and the latch resolve, and the tolerances stay at their defaults. On the failing access netlist at ss, 85 C, with the extracted array, the guarded deck read every word right (access 9.10 ns) in 218 s of CPU. A first try with ideal copies of each latch's output difference and of SAE onto 1 nF, meant to bring those edges into the truncation-error control, read right on the schematic but failed with "timestep too small" on the copy of SAE, and on the extracted array the solver still stepped 1 ns through the sense, so it was dropped.
