# Output latch of gr_sense

## The failure

The first gr_sense fed its output latch from the inverted StrongARM outputs through the CA1 swap, and built the latch from two NOR gates. The StrongARM resets both outputs low while SAE is low, so both inverted outputs sit high between reads, and a NOR latch with both inputs high forces both of its nodes low. Q then went back to '1' every time SAE fell. In the whole-macro access run at ss, -40 C, a read of word 58 (0000) set Q low at about 6 ns and Q returned high at the clock's falling edge, so the read was lost. The run was `signoff sim signoff/gurnard_ram.toml access --corner ss` on the schematic.

## The fix

The latch is now two NAND gates. The inverted StrongARM outputs are active low, so the reset state (both high) holds the latch, and the side that wins pulls its input low and sets or resets Q. The whole-macro pattern deck at tt (`signoff sim signoff/gurnard_ram.toml pattern --corner tt`, schematic, 1750 s on one core of a loaded machine) then read all 64 words back with 0 errors. A short deck of gr_sense alone (outside CI) flipped Q from the opposite value for both data values and both CA1 values at ss -40 and 85 C, ff 85 C and fs -40 C, with 60 mV or more of input, and Q held after SAE fell in every case.

## Still open

With stronger cross-coupled PMOS devices (W 0.42 or 1 um at L 0.3 um instead of the hvt W 1 um, L 1 um kept here) the StrongARM decided the wrong way inside the macro at ss, while the same slice alone with the same data-line levels decided right. The cause is not found yet. The access bench at ss and the isolation bench at tt still showed wrong reads at the last runs, so the read path at the slow corner is an open item in signoff/pending.
