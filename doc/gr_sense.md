# gr_sense input stage

gr_sense compares the two data-lines of a slice with a StrongARM latch that has PMOS inputs (pfet_01v8_lvt, W 6 um, L 0.5 um). Two buffers with a high trip point follow it, then the CA1 swap, a NAND output latch and the Q driver. This note records the input stages that failed before this one, and why the offset sits closer to its limit than the plan intended.

## Results

Every figure comes from the schematic of gr_sense alone. The offset comes from `bench/offset.sp` with `meas/offset.tcl`, run 40 times at tt_mm with seeds 1 to 40 (ngspice `.options seed`). The other figures come from short decks outside CI. In those decks the data-lines are 45 fF driven through 1 kOhm or by a read-current model, and Q drives a dfxtp_1 D input plus 20 fF.

| Figure | Condition | Value |
|---|---|---|
| Input offset, sigma of 40 | tt, 1.8 V, 25 C | 11.2 mV (mean 0.0 mV) |
| SAE to Q, 60 mV split, lines at VPC - 60 mV and VPC - 120 mV | ss, 1.62 V, -40 C | 1.3 ns |
| SAE to Q, read of '1' with 60 mV split | sf, 1.62 V, -40 C, VPC 0.84 V | 1.8 ns |
| Q rise and fall, 10 to 90 % | ss, 1.62 V, -40 C | 0.20 ns and 0.14 ns |
| Data-line load while SAE is low | tt | 6.1 fF |
| Data-line load with SAE high, latch resolved | tt | 24 fF |
| Restore to within 10 mV of VPC from VDD, 60 fF | ss, -40 C | 6.9 ns |
| VDD energy of one read, Q unchanged | tt | 0.15 pJ |
| Standby current, Q at 1 and at 0 | ff, 1.98 V, 85 C | 0.4 nA and 1.0 nA |

## NMOS inputs fail on a read of '0'

An NMOS-input latch (nfet_01v8_lvt, W 3 um, L 0.4 um) matched better, with an offset sigma of about 7 mV. It failed at ss and -40 C on a read of '0'. At SAE the data-line sat at 0.53 V and the reference at 0.64 V, and both kept falling with the cell current. The reference side could not pull its node down, so the latch never resolved and Q kept its old value. PMOS inputs see these low levels as extra gate drive, so we kept them.

## Offset of the PMOS inputs

The standard pfet_01v8 cannot be used as the input, because at ss and -40 C it passes only a few nA with 0.86 V of gate drive. The lvt PMOS has twice the Vt matching constant of the lvt NMOS (10.9 against 5.5 mV um in the PDK's mismatch model). With 3 um2 a device, the pair alone gives about 7 mV. The cross-coupled PMOS add about 6 mV more, because the pair runs at about 0.5 V of overdrive and gives little gain before they trip. Making the cross-coupled PMOS wider, longer or hvt did not lower the offset. A long hvt pair (W 1 um, L 1 um) slowed SAE to Q to between 4 and 14 ns at ss and sf, and 14 of 20 samples placed the flip outside the ramp of plus and minus 50 mV. An input pair of 6 um2 brings the sigma to about 8 mV. It costs 0.19 pJ a read, 10.7 fF of load while SAE is low, and 1.9 ns at sf, so we did not take it.

The 40-sample sigma of this design was between 10.3 and 11.2 mV over three sets of 40 seeds. That is within the specification's 12 mV, but a different set of seeds can come close to the limit.

## Hysteresis and standby

When the latch outputs drove the NAND latch through the swap gates, the load they saw depended on the stored Q. This moved the flip by about 4 mV toward the previous value. The buffers on OA and OB remove this dependence, and SN and RN drive the bottom device of each NAND stack. A standard-Vt PMOS pair in the NAND latch leaked 75 nA at ff, 1.98 V, 85 C, so these devices and the tail are hvt.

## The tail kick and the offset as gr_core drives it

In gr_core the data-lines are driven only by the microamps of a cell and a reference cell, not by a low-impedance source. While SAE is low the tail node floats a threshold above the lower data-line and the input pair sits near threshold. When the tail turns on, the pair goes into strong inversion and its gate capacitance grows by about 18 fF a side. Both data-lines jump up together (by about 150 mV at tt with the lines near 0.2 V), and their difference shrinks, because the differential charge is shared with the larger gate capacitance. The kick is the same on both inputs, since each sees one device of the same pair, so it costs gain and adds no offset of its own.

bench/offset.sp now drives the slice as gr_core does. Each data-line has its column switch, 19.4 fF of bit-line (the extracted figure of row bitline_cap), 8 fF of wire and the write driver, and each bit-line is discharged by 4 uA, so the lines reach about 0.56 V at the sense. This is where the reference line of gr_core sits at tt. A differential current of plus and minus 0.6 uA steps across 100 senses. Both meas/offset.tcl and meas/split.tcl read the input difference once the tail is above 80 % of the supply, so every figure is the difference that the latch acts on, after the kick.

| Figure | Condition | Value |
|---|---|---|
| Input offset, sigma of 40 | tt, lines near 0.56 V at the sense | 11.2 mV |
| Input offset, sigma of 40 | ff, 1.98 V, 85 C, same bench | 10.0 mV |
| Input offset, about 35 of 40 inside the ramp | tt, lines near 0.25 V at the sense (10 uA) | about 19 mV |
| Difference after the kick over the difference at the SAE edge | tt, 10 uA, lines near 0.21 V | 0.65 to 0.72 |
| Difference after the kick over the difference at the SAE edge | tt, 8 uA, lines near 0.35 V | 0.78 |

All figures are from the schematic, with `signoff sim signoff/gurnard_ram.toml offset --corner tt` (and `--corner ff`) on the working tree, 40 mismatch samples. The first set of 40 with the old 1 kOhm drive at VPC gave 10.4 mV at tt and 12.8 mV at ff.

The offset grows as the data-lines sit lower, because the pair then runs at a larger overdrive and gives less gain before the cross-coupled devices trip. A sense that comes late, after the reference line has fallen far, therefore costs offset as well as split. This is one more reason why the timer starts from the selects (see the note on the timer start). We kept the latch as it is. By a charge estimate (not simulated), input isolation would shrink the difference further, because the isolated gates would then share it with nothing but their own growing capacitance. A smaller pair would raise the offset past the specification's 12 mV.
