Design review
=============

The plan was reviewed before design work by reviewers who had only the specification and the plan, and a second set of cases was raised later from the same documents. R13 to R21 came later from a review of the first whole-macro build, whose decks were rerun for it. The table keeps each finding with its failing case, the fix, and the test or run that covers it. R22 to R30 came from a review of the build with the drawn array. A run named here is a `signoff` run of signoff/gurnard_ram.toml, on the schematic unless it says otherwise, and from commit e4d27de on its macro benches run the extracted array. "Not built" means the covering part does not exist yet and stands in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The skew corners were named the wrong way round. In this kit sf is fast NMOS and slow PMOS, so the read disturb of a '0' is worst at sf and the write of a '1' at fs, both cold.
     - Serious
     - Locked corners sf (1.62 V, -40 C, VPC 0.84 V) and fs (1.62 V, -40 C, VPC 0.76 V).
     - Cell bench at sf and fs, -40 and 85 C, both VPC ends, 40 samples (rows cell_read, cell_write and three more). Pattern at sf and fs.
   * - R2
     - The write of a '1' through one NMOS caps I1's pull-down, and that pull-down also sets the read current. No sizing gave both.
     - Serious
     - Column write assist, pulsed. I2's pull-up sits on a column supply that drops to VPC on the written column for a few nanoseconds (doc/write_assist.md). The read current is then 18 to 65 uA.
     - Cell bench rows cell_write, cell_assist_hold, cell_current. Split and access rows.
   * - R3
     - The sense timer could not work as first drawn (a mid-rail replica line, a replica cell that gets written, no select delay).
     - Serious
     - Replica line precharged to VDD, replica stack hard-wired to '0', RDEN-gated detector. The private dummy select net tracked badly, so the replica now starts from the reference enables (doc/timer_start.md).
     - Standby row at ff. Access bench prints access gate to SAE.
   * - R4
     - Rows on the extracted array had no extracted array, and the split bench read one half only.
     - Serious
     - Estimated wire loads with bit-line coupling in gr_wires until the array is drawn. The split bench reads a '0' and a '1' in both halves of every slice.
     - Split row (split_a_mv and split_b_mv printed). gr_array is drawn by layout/gr_array.tcl and signed off alone in signoff/gr_array.toml (DRC, LVS, extraction with coupling, row bitline_cap). The macro rows do not use the extracted array yet.
   * - R5
     - VPC must sink the charge of restored lines, and VPC before VDD forward-biases the column switches.
     - Serious
     - gr_core carries its own VPC and VDD decoupling (kit MIM, about 1.8 pF each). Benches feed VPC from a source through 10 ohm, which sinks.
     - `make vpc-source-only` runs the pattern deck at tt with a regulator that only sources and 100 pF on the pin: VPC peaks at 0.955 V after the 64 writes (schematic, design run), so the supply must sink (signoff/pending, vpc_sink). Power-up order and sink charge in the datasheet: not built.
   * - R6
     - The model row could not run at every corner.
     - Serious
     - The model bench (tools/model_bench.tcl) runs a sequencer bench, a core bench with each block on its own supplies, the model in Icarus and the energy deck, all at its own corner. The sequencer, sense slices, timer and assist enter the model as effective capacitances (doc/model.md).
     - Row model_energy at all five corners, row model_access at ss with the planted fault model_enable_delay. tests/model.test checks each access's energy against the equations on round capacitances, so a doubled capacitance fails.
   * - R7
     - Address and enables raced through the decoders, so the old row or column could open.
     - Serious
     - WLE and CSE reach the final decode gates through replicas of the predecoders. d_cosim outputs pass kit buffers. The isolation bench runs the synthesised sequencer as transistors with every address bit toggling.
     - Isolation row at every corner, with the previous word read back.
   * - R8
     - The array's standby share was too small.
     - Serious
     - High-Vt, long pull-ups and a long access device. The standby bench holds all '0' and all '1'.
     - Cell bench row cell_leakage at ff. Standby row.
   * - R9
     - The energy budget was short, and the costliest access was not named.
     - Serious
     - Budget 3.15 pJ, address and data registers clock-gated by CEN, named costliest accesses.
     - Energy row, each access printed from VDD and VPC apart.
   * - R10
     - CI time did not add up.
     - Serious
     - The pattern deck is timed on one core, and faults aim at short rows.
     - The pattern deck took 1750 s at tt on one core (design run), over the target and the cap, listed in signoff/pending. The CI wall time is in the README.
   * - R11
     - Sequencer clock to output was under-budgeted.
     - Minor
     - 2.0 ns in the access budget.
     - Access bench prints clk_to_wle_ns.
   * - R12
     - Reset during a write loses the word being written.
     - Minor
     - The datasheet is to state that only the word being written is undefined.
     - bench/reset.sp, row reset_in_write at fs: RSTN 3, 5 and 8 ns into a write, every other cell checked (doc/reset_in_write.md). The datasheet: not built.
   * - S1
     - Reset during a read of word 20 cleared the address while WL was still open through the replica delay, so WL[0] pulsed with column 0 selected and wrote '0' into word 0.
     - Serious
     - RSTN clears only the access enables, asynchronously. The address and data registers have no reset and load on every clock while RSTN is low.
     - Icarus reset test (make test-rtl), which drives unknown inputs, resets mid-access and fails on any unknown output.
   * - S2
     - The energy bench left out the costliest access. A read of 1111 after 0000 charges all four outputs, about 0.29 pJ.
     - Serious
     - The energy deck adds a read of 1111 after 0000 with the address and WEN toggling.
     - Energy row (read1_after0 printed). The model's worst-case search: not built.
   * - S3
     - The 1 kbit bank had no array select and no rule for merging Q, so a write reached all four arrays and Q changed on a write.
     - Serious
     - Each array has its own gr_seq in gr_bank_seq, whose chip enable is CEN gated by A[7:6], so WLE, CSE, RDEN and WE of an idle array never move. An AND of one sequencer's enables with a registered A[7:6] pulsed the previous array's enables at the rising edge in a gate-level run. Q is selected by a copy of A[7:6] loaded on reads only (doc/bank.md).
     - tb/gr_bank_seq_tb.sv on the RTL and on the kit-cell netlist in make test-rtl. Rows bank_errors and bank_idle_enable at tt and ss, bank_energy at tt, bank_standby at ff (signoff/gr_bank.toml).
   * - R13
     - A '1' is not written when cold at the slow-PMOS corners. QB can fall only through I2's hvt pull-up, which stalls near Q plus a body-raised threshold, so the cell falls back. The cell bench forces QB with a source and so did not show it.
     - Serious
     - gr_coldec holds the selects shut in a write until the column supply is down, so QB of the cell being written starts low. I2 has an lvt pull-up (L 1.25) that lets QB follow the supply and a wide lvt pull-down (0.84/0.25) that turns on at the write level of Q (doc/write_assist.md, 22 trials).
     - bench/write.sp, column 0 of four slices through gr_core on the extracted array with free cells, rows write and write_hold at every corner, -40 and 85 C, and write_mismatch and write_hold_mismatch with 40 samples at fs and ss, -40 C (R25).
   * - R14
     - While VCS is low, each stored '0' of the written column keeps QB only as high as its pull-up passes from VCS.
     - Serious
     - Chosen with R13. I1's pull-up is L 2, so a stored '0' keeps Q low while its QB sits at VPC for the pulse.
     - Rows write_hold and write_disturb of the write bench, in which the other 15 cells of each written column hold the opposite value, and row write_hold_low_vpc at ff, 85 C, VPC 0.76 V. The half-selected '0's that the pattern deck lost at tt on the extracted array were lost by the solver, not the circuit (R22, doc/pattern_tt.md).
   * - R15
     - The split generator wrote parameters in two forms. The reported schedule error was not confirmed in ngspice 45.
     - Minor
     - The core deck generator keeps each control's last level itself, so every PWL value is written as {vdd} or 0.
     - `make generated` compares bench/split.sp with the generator's output. The split report names the half of each read.
   * - R16
     - Select nets couple to bit-lines, and the dummy bit-line has no select track beside it.
     - Serious
     - REFAB and REFBB run beside the dummy bit-lines as dummy select tracks, drawn as the selects run beside theirs, with select-sized drivers in gr_coldec. gr_wires first took the couplings and loads of the extraction (3.2 fF from each select to its bit-line, 3.05 fF from each reference select to its dummy bit-line), and the macro benches now run the extracted array itself (doc/gr_array_layout.md).
     - Rows isolation, split and access on the extracted array. The planted layout fault tests/cases/fault_select_spacing.patch (select tracks 0.14 um from their bit-lines) is caught by row bitline_cap of signoff/gr_array.toml.
   * - R17
     - The latch kicks its own data-lines when the tail turns on, so the macro decides where the slice alone decides rightly, and the decks need reltol 1e-4.
     - Serious
     - The kick is common to both inputs and costs gain, not offset (doc/gr_sense.md). The latch is kept. The offset bench now drives the slice as gr_core does, with cell-sized currents into the bit-line and data-line capacitance, and both the offset and the split are read at the latch inputs once the tail is on. The wrong decisions at the default tolerances came from the step, not the latch: with the trapezoidal rule ngspice stepped up to 1 ns through a regeneration of about 100 ps, because the latch nodes carry charges below the charge tolerance. The decks first held a step guard over each sense, and now run with gear at the default tolerances, which resolves the latch rightly without it (R22, doc/ci_time.md).
     - Row offset at the macro's data-line level (R24). Rows split and split_skewed read after the tail turns on. tcltest cases offset-1.6 and split-1.5 check that the reading is taken after the kick. Pattern, isolation and access at the default tolerances.
   * - R18
     - The leakage bench pins both storage nodes, so the off device of the high node leaks into the source.
     - Serious
     - The cell bench keeps only the I2 threshold sweeps with a forced input, and takes the read, write and hold levels, the read current and the leakage of each stored value from free cells in transient after the state is set. The free read then lost a stored '0' at sf, 85 C with an earlier fix of R13, which set the final sizes (doc/write_assist.md).
     - Cell rows cell_read to cell_leakage from the free cells, and the standby row.
   * - R19
     - CI runs past an hour. The pattern deck misses its 15 minute target at one corner.
     - Serious
     - Decks at the default tolerances, save lists cut to what the measurements read, and the pattern decks on the kit-cell sequencer, because d_cosim forced trtol 1 on the whole circuit and, at trtol 7, crossed back over a clock edge (doc/ci_time.md). The pattern deck still misses its target, listed in signoff/pending.
     - CPU table and CI wall time in the README.
   * - R20
     - The timer starts from the reference enables, not from the select net, so the sense time does not track the select at sf and fs.
     - Minor
     - The timer starts from a NAND of the select nets CSB0 to CSB3, and RDEN gates its replica pull-down (doc/timer_start.md). The reference enable drivers now match the select drivers, because REFAB and REFBB run as dummy select tracks beside the dummy bit-lines (R16). Before these changes the split was -25.9 mV at sf and 39.4 mV at fs, -40 C.
     - Project row split_skewed at sf and fs, -40 and 85 C, nominal devices (design runs: 259.5 and 212.5 mV at sf, 178.6 and 175.9 mV at fs), beside the locked split rows at ss.
   * - R21
     - A whole-row wildcard in the pending list hid which rows were unmet.
     - Minor
     - signoff/pending has one row per unmet figure with its best value, and no wildcard.
     - The pending list printed by CI and the verdict of its sign-off run.
   * - R22
     - The half-selected '0's lost at tt on the extracted array were a step of the solver. With the trapezoidal rule and a 10 ns largest step ngspice flipped three cells in one 3.15 ns step while nothing drove them, and the step guard covered only the reads.
     - Serious
     - Every deck runs with gear at the default tolerances and no step guard. The waveforms of both step controls are in doc/pattern_tt.md. The clock is a PWL source with a corner at each end of every edge, because a step across a whole PULSE edge once cost the checkerboard a write at fs and at ss (doc/pattern_fs.md). `make convergence` reruns each macro deck at its hardest corner with reltol 1e-4 and a tenth of the largest step, beside the CI settings (doc/convergence.md).
     - The record of `make convergence` in doc/convergence.md. Rows pattern at every corner and pattern_inverse at tt.
   * - R23
     - Read errors and access gate lifts were printed and never judged, and the isolation schedule never read back the words an address race would write.
     - Serious
     - The isolation schedule ends with reads of every word that a race between two accesses could reach (old row on new column and new row on old column), each started opposite to the data that would reach it. meas/isolation.tcl prints the access gates outside the accessed column (ag_max_mv) apart from the other rows of the accessed column (ag_lift_mv).
     - Rows isolation_errors at every corner and energy_errors at tt (0 bits), isolation_gate (100 mV) and assist_gate_lift (200 mV) at every corner, with their reasons in the configuration. tcltest case isolation-1.2a keeps a lifted gate of the accessed column out of ag_max_mv.
   * - R24
     - The offset row was met at data-lines near 0.56 V, where the macro senses near 0.3 to 0.45 V.
     - Serious
     - bench/offset.sp drives the slice from the real gr_coldec and gr_timer with the extracted select and data-line wire, so its lines reach the sense where the split deck does at every corner, and finds each sample's flip by successive approximation. There the sigma was about 31 mV, carried mostly by the cross-coupled PMOS, which now are W 4, L 0.15 (doc/gr_sense.md).
     - Rows offset at tt and offset_ss at ss, -40 and 85 C, 40 samples each. tcltest cases for a flip at the first or last step, which fails.
   * - R25
     - The write of '1' was proven at VPC 0.76 V on estimated loads. On the drawn array at ss, -40 C, VPC 0.84 V the column supply stalls near 1.0 V and two of five samples lose the '1'.
     - Serious
     - The write bench runs gr_core on the extracted array. gr_wassist's NMOS drop device is lvt, so the supply reaches VPC within the pulse (doc/write_assist.md, trial 23). On the narrow cell it is 4 um wide, so the supply is down before the select opens, after one sample of 40 at ss lost its '1' with 2 um.
     - Rows write_high_vpc, write_mismatch and write_hold_mismatch at ss and fs, -40 C, VPC 0.84 V (40 samples), write_mismatch_low_vpc and write_hold_mismatch_low_vpc at fs, VPC 0.76 V, write_tt and write_hold_tt, and write_slack (the written '1' flips 5 ns or more before the pulse ends at ss and fs). The planted fault tests/cases/write_fault_pulldown_vt.patch on write_high_vpc and, as write_slack_pulldown_vt, on write_slack.
   * - R26
     - cell_assist_hold and cell_write judged states that the macro never presents.
     - Serious
     - cell_write, cell_write_sigma, cell_write0 and cell_assist_hold are retired in favour of the write bench, where the select, word-line, bit-line and column supply move as in the macro.
     - Rows write_mismatch, write_high_vpc and write_mismatch_low_vpc in place of the cell write rows, and write_hold_mismatch, write_hold_mismatch_low_vpc and write_hold_low_vpc in place of cell_assist_hold.
   * - R27
     - The costliest access takes 5.3 to 5.6 pJ against 4 pJ, and no lever was built.
     - Serious
     - Eight recorded attempts in doc/energy.md. Kept: the control bus spread and the select moved over its gate contact, the cell narrowed to 4.10 um with its channels along the column, the column supply split into eight-row halves by RA3, the sequencer's register outputs unbuffered and its data registers clocked on writes only, the pulse timer's long pair off WE, and the read timer on half the capacitor. The costliest access is now the read of 0000 at 3.98 pJ (design run).
     - Energy row, with the block shares of each attempt from `make energy-shares`.
   * - R28
     - The passives were never crossed with the transistors, so the shortest assist pulse at slow transistors was never run.
     - Serious
     - bench/crossings.toml adds ss, 1.62 V, -40 C with low resistors and capacitors and ff, 1.62 V, 85 C with high ones, outside CI. At the first of these the standard-Vt drop device lost the '1', which the lvt drop device of R25 mends.
     - `make crossings` and its record in doc/crossings.md.
   * - R29
     - CI ran 88 minutes, with the pattern decks at 46 to 67 minutes each.
     - Minor
     - The step guard is gone under gear, the split deck ends after its last sense, the offset bench searches in 13 senses, and the whole-macro benches come first in the configuration. The cells start through a source that lets go in the first picosecond in place of .ic, whose cost in every operating point iteration grew with the circuit, the bank deck solves its operating point instead of powering up from uic, and gr_array and the bank are signed off side by side. Device bypass was tried and dropped (doc/ci_time.md).
     - The CPU table and the CI wall time in the README, and the run times in doc/ci_time.md. The CI run of aa49f27 took 3953 s, so the hour stands in signoff/pending (pattern_time).
   * - R30
     - gr_ref and the timer replica keep a pull-down of L 1.0 where the cell has L 0.8, so the reference draws less than half the read current, and no row judged the ratio. The README left out one split_skewed run.
     - Minor
     - Kept, because a read '1' raises its own line through the access device, so the '1' split is the larger (405.6 against 185.5 mV at ss, 85 C), and a reference of half the current would take from the '0'. The timer replica's longer pull-down delays SAE a little, which adds split and costs access time that is met.
     - Row ref_ratio (at most 0.5) at sf and fs, both temperatures and VPC ends, 40 samples. meas/split.tcl prints split0_mv and split1_mv. The README prints all four split_skewed runs.
   * - R31
     - Unselected bit-lines sat up to 368 mV above VPC at ss and fs, 1.62 V, -40 C with VPC at 0.84 V.
     - Serious
     - The bit-line holds are lvt.
     - Rows isolation_high_vpc and isolation_errors_high_vpc.
   * - R32
     - The write of 0000 over 1111, 4.05 pJ at tt, was never measured.
     - Minor
     - Pulse timer of gr_wassist rebuilt, and its pulse shortened at tt (3.83 pJ, 3.92 pJ at tenfold tighter tolerances).
     - The energy bench names that write.
