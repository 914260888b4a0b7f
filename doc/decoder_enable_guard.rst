Decoder enable guard
====================

In gr_rowdec and gr_coldec the enable (WLE or CSE) reaches the final decode
gates through a copy of the address path and then one starved inverter. The
copy makes the enable track the address over the corners, and the starved
inverter adds a fixed guard so that the old row or column is never opened for
a moment when the address changes. The guard slows only the rising enable, so
word-lines and selects still close at full speed.

The first starved inverter we tried did not work, for two reasons. This note
records them so that the same device choice is not made elsewhere.

Model abort in the ss section
-----------------------------

We first starved the pull-up with a long ``pfet_01v8_hvt`` (gate tied to VSS,
W 0.42 um). At L 0.5 um and 0.6 um the kit model stops ngspice in the ss
section, at -40 C and at 85 C alike, during its BSIM4 parameter check
(``Dsub`` negative at L 0.5, ``Pclm`` negative at L 0.6). The same sizes run
at tt, ff, sf and fs, so a design tuned at typical only fails once the slow
corner is run. L 0.75 um and 1.0 um passed at every corner at both temperature
ends. This comes from an operating-point run of the single device in
ngspice 45, not from a project bench.

Spread over the corners
-----------------------

At L 0.75 um the hvt pull-up gave the row decoder enough guard at ff, but the
enable to word-line delay at ss, 1.62 V, -40 C grew to 2.03 ns. That is more
than the 2.0 ns the whole select path may take, gate pass included. The guard
of a long hvt PMOS grows about three times from ff, 1.98 V, 85 C to ss cold.
These figures come from the schematic of the decoder alone in a scratch
transient deck (15 fF on each word-line, inputs through
``sky130_fd_sc_hd__buf_2``, address and enable switching together), not from a
project bench.

Fix
---

Both decoders now starve the pull-down with a long ``nfet_01v8`` whose gate is
tied to VDD. It sits between the output and the switching device, so no charge
is shared onto the output when the stage fires, and a small NMOS gate loads
the slow node. Its guard grows about 1.3 times from ff, 85 C to ss, -40 C and
about 2 times to ss, 85 C (stage alone, schematic), and the gate load gives
more guard for the same energy than a longer starve device would.

A check at ff, 1.98 V, -40 C, which is not a sign-off corner, showed the
column guard at 0.285 ns with a 2 um starve device. We lengthened it to
2.25 um. The table gives the figures of the final sizes, from the same kind
of scratch deck.

==========================================  =========  =========
Schematic, decoder alone                    gr_rowdec  gr_coldec
==========================================  =========  =========
Starve device length                        1.5 um     2.25 um
Enable after address at ff, 1.98 V, 85 C    0.40 ns    0.45 ns
Same at ff, 1.98 V, -40 C                   0.31 ns    0.32 ns
Enable to WL or CSB at ss, 1.62 V, -40 C    1.40 ns    1.56 ns
Enable to WL or CSB at ss, 1.62 V, 85 C     1.49 ns    1.74 ns
==========================================  =========  =========

The margin is taken at the inputs of the gate where the enable meets the
address, at half supply. It is the worst over ten back-to-back cycles with the
address and the enable switching together, some of which toggle every address
bit at once.
