# Why the cell has a column write assist

## The failure

Without an assist the cell has no sizing that both writes a '1' and survives a read of a '0'. A '1' is written through the lone NMOS access device, whose source follows Q, so Q cannot rise above about VDD minus a body-raised threshold (near 0.9 V at fs, 1.62 V, -40 C). I1's pull-down fights it with its gate at VDD. The same pull-down, against the same access device, sets the read level of a stored '0'. The write level and the read level then sit within about 0.1 V of each other, and I2's threshold, which must lie between them, moves by about 0.2 V between sf and fs because I2 is a CMOS inverter whose ratio follows the skew.

We swept a half cell (QB forced, DC levels against I2's threshold) over 48 sizings: access device W 0.42 and 0.84 um at L 0.15 and 0.25 um, I1 pull-down L 0.15 to 2 um, I2 pull-down L 0.15 to 1 um. The sweep covered sf and fs at -40 and 85 C, ss at -40 and 85 C, ff at 85 C and tt, with VPC at its corner end. Its best sizing still missed by 122 mV nominal (write of a '1' at fs, -40 C, with the read of a '0' at sf also short by 105 mV), before any mismatch. The run is `tools/cell_window.py noassist` (schematic, outside CI).

## The fix

I2's pull-up now sits on a column supply VCS. There is one per select group (the four columns that share a CSB net, 64 cells). gr_wassist holds VCS at VDD, and pulls it to VPC while WE and that group's CS are both high, so only the written column sees it. For the cell being written, QB then starts at VPC, which leaves I1's pull-down with only VPC on its gate, and I2's threshold falls to 0.2 to 0.6 V. The write of a '1' clears the assisted threshold by 0.5 V or more.

The read path is untouched, because VCS stays at VDD on reads. We could therefore make I1's pull-down long (L 1 um), which keeps the read current at 15 to 40 uA. At that current the data-line split stays usable for about a nanosecond or more, so the timer's replica tracking is not stretched.

The assist has a cost of its own. The other 15 stored '0's of the written column hold with QB at VPC, where I1's pull-up (hvt, L 0.7 um) sees VDD minus VPC on its gate and I1's pull-down only VPC. The cell bench prints this case as hold_margin_mv. The pull-up length was chosen for it. The column supply also swings by about 1 V every write, about 0.1 pJ for 45 fF.

## Where it is checked

The cell bench prints every margin with 40 mismatch samples at sf and fs, at -40 and 85 C, and at both VPC ends. It covers the read of a '0' and of a '1' against I2's threshold from VDD, the write of a '1' and of a '0' against the assisted threshold, and the hold of an assisted '0'. The read current is printed at ss and ff, and the leakage at ff. Each has a row in signoff/gurnard_ram.toml.

## Pulsed assist

The first gr_wassist held the column supply at VPC for the whole 50 ns high phase of a write. In the energy run at tt (`signoff sim signoff/gurnard_ram.toml energy --corner tt`, schematic) a write of 1111 over 0000 took 5.0 pJ against 3.0 to 3.5 pJ for reads, because every stored '0' of the written column draws current through I1 while its column supply sits at VPC. The same first version also pulled the supply down through an NMOS from VPC, which has too little gate drive at ss, -40 C, and a deck of gr_wassist alone left the supply at 1.36 V there.

The assist is now a pulse. A long NMOS pair discharges about 50 fF from the rise of WE and ends the pulse about 9 ns later at tt, 16 ns at ss, -40 C and 8 ns at ff (gr_wassist alone, outside CI). The discharge is through NMOS devices, so the pulse stretches at the corners where the write through the access device is slow. The drop is a transmission gate, an NMOS for the first part and a PMOS that finishes it. The supply then reaches VPC within 1 ns of CS at tt and 0.88 V at ss, -40 C.

## Hold of the written column at ff

The cell bench was run at ff outside the corners of its rows (`signoff sim signoff/gurnard_ram.toml cell --corner ff`, schematic). At 85 C with VPC at 0.76 V the assisted hold of a stored '0' fails in 38 of 40 samples, worst by 1448 mV. With QB held at VPC, I1's pull-up sees 1.22 V of gate drive against 0.76 V on its pull-down, so Q climbs to about 1.74 V, far above the assisted threshold of I2 (0.29 V in the worst sample). The same case with VPC at 0.84 V holds by 234 mV or more, and so does every sample at -40 C. No fix is made yet. The bench holds QB with a source, so it does not show whether a free cell flips within the few nanoseconds of the pulse, and the transient write bench with the half-selected cells of the column is to decide it. The case stands in signoff/pending.
