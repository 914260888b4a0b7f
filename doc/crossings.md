# Crossings of the ranges

The locked corners put the slow process at 1.62 V and -40 C and the fast process at 1.98 V and 85 C. The crossings that the ranges also allow are run here once per block bench, outside CI, on the schematic of the cell with the write fix (commit 5a60474). Each run is `signoff sim signoff/gurnard_ram.toml BENCH --corner C --at ... --samples 0 -j 1`, without mismatch.

| Bench | Blocks it holds | ss, 1.62 V, -40 C | ff, 1.62 V, 85 C |
|---|---|---|---|
| write | gr_cell, gr_rowdec, gr_coldec, gr_wassist, gr_wdrv, gr_sense (precharge), gr_ref | both values written, the other cells kept, largest swing of Q 28.6 mV | both values written, the other cells kept, largest swing 41.1 mV, and 52.0 mV with VPC at 0.76 V |
| cell | gr_cell, gr_ref | read margin 332 mV, read1 175 mV, hold 273 mV, read current 32.8 uA | read margin 196 mV, read1 364 mV, hold 386 mV, read current 31.0 uA, leakage 1.55 nA |
| offset | gr_sense | -0.49 mV (no mismatch) | -0.49 mV (no mismatch) |

No block stopped working or missed a row at these crossings, so no new row was added. The ss run is the locked ss corner, repeated here so that every bench has both ends.

Not run: the passives against the transistors. The corners of the configuration tie the kit's resistor and capacitor corner to the process (ss with high, ff with low), and `signoff sim` has no setting that crosses them. The passives that set a time here are the MIM capacitors of the pulse timer in gr_wassist and of the write wait in gr_coldec. The whole-macro benches (split, access, pattern) were not run at the crossings either, since each takes from minutes to most of an hour.
