# Timer start taken from the reference enables

## The failure

The first gr_timer built its own copies of the decoder paths: a word-line replica from WLE and a quarter-scale select replica from CSE and RDEN, opening a replica stack on a line precharged to VDD. In the first whole-macro access run at tt, -40 C, the replica line began to fall about 0.9 ns before the real select did, and SAE rose 0.25 ns after the selected access gate. The data-line split was then about 33 mV, and the read of word 5 (1111) returned 0 in slice 0. The run was the access bench through `signoff sim signoff/gurnard_ram.toml access --corner tt` on the schematic.

The cause is that the real selects leave gr_coldec through a replica of its own predecoder and a driver sized for about 120 fF, and the private copies in the timer were neither. They were faster at every corner, so the timer could not track the access gate.

## The fix

The timer now starts from the reference enables REFA and REFB, through a NAND of their complements. gr_coldec already times those against the selects with the same CSE replica, and exactly one of them rises on every read, so the replica stack opens when the selected access gate does. The replica line and its capacitor then set the delay to SAE, about 1 ns after the access gate at tt, which is near the peak of the split of a '0' against the half-current reference. The timer ports are REFAB, REFBB, RDEN, SAE, VDD and VSS, and the dummy select net of the plan is gone with the private copies.

## Standby leakage

A breakdown deck at ff, 1.98 V, 85 C (each block on its own supply, outside CI) found the timer drawing 252 nA in standby, more than all the other periphery together. The replica stack's NMOS leaked across the full supply with only one off device, and the detector and SAE driver PMOS devices, which are off in standby, were standard-Vt. The replica pull-down is now gated by the start signal, so standby leaks through two off devices, and those PMOS devices are hvt. The same deck then gave 75 nA for the timer.

## Start moved to the selects

The reference enables leave gr_coldec one stage after the selects, through hvt drivers that are slower per unit load than the select drivers. At sf and fs the sense time then drifted away from the access gates it should follow. With the select-to-bit-line coupling of the drawn array in gr_wires, the split at fs, -40 C fell to 39.4 mV and at sf, -40 C to -25.9 mV, a wrong read (`signoff sim signoff/gurnard_ram.toml split --corner sf --at temp=-40,85 --samples 0`, schematic, working tree before this change, split still taken at the SAE edge).

The timer now starts from the select nets themselves. A NAND of CSB0 to CSB3 opens the replica access device when any select falls, and RDEN gates the replica pull-down, so a write leaves the replica line up and standby still leaks through two off devices. The selects carry a NAND input each, about 2 fF on 120 fF. Tapping the real selects costs nothing in matching, while a separate replica select would need its own driver and load to follow the real ones at every corner.
