# Output latch of gr_sense, and reads that failed in the solver

## The latch

The first gr_sense fed its output latch from the inverted StrongARM outputs through the CA1 swap, and built the latch from two NOR gates. The StrongARM resets both outputs low while SAE is low, so both inverted outputs sit high between reads, and a NOR latch with both inputs high forces both of its nodes low. Q then went back to '1' every time SAE fell. In the whole-macro access run at ss, -40 C, a read of word 58 (0000) set Q low at about 6 ns and Q returned high at the clock's falling edge. The run was `signoff sim signoff/gurnard_ram.toml access --corner ss` on the schematic.

The latch is now two NAND gates. The inverted StrongARM outputs are active low, so the reset state (both high) holds the latch, and the side that wins pulls its input low and sets or resets Q. The set and reset inputs drive the bottom device of each NAND stack, which removes about 4 mV of pull toward the previous value (doc/gr_sense.md).

## Reads that failed in the solver

With the latch mended, reads whose value differed from the previous read still failed at ss, sf and ff in the whole macro (CI run of `bash .ci/run` on a clean clone: pattern wrong at ss, sf and ff, access with no figure at ss, -40 C). The StrongARM picked the higher data-line. The same slice alone, driven by the macro's own data-line and SAE waveforms replayed as sources, picked the lower one, as it should.

The cause was the solver, not the circuit. The macro decks let the step grow to 2 ns between edges, at ngspice's default reltol of 1e-3, and the StrongARM regenerates in about 100 ps. In the failing run the SAE edge itself came out smeared over 0.75 ns. The same macro deck at ss, 85 C, rerun with reltol 1e-4 and again with the step held to 50 ps, resolved every bit the right way. The SAE edge then took 0.25 ns. The generated macro and core decks now carry `.options reltol=1e-4`.
