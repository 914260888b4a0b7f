# Sequencer through the OpenROAD flow

gr_seq goes through the stock OpenROAD-flow-scripts flow of sky130hd. `make flow` runs `tclsh tools/flow.tcl build/flow`. The script calls `make -C $FLOW_HOME` with the design configuration in flow/config.mk, and keeps all results under the work folder it is given. It then reads the routed design back and prints three figures, which the bench `flow` of the models configuration judges against the specification's rows flow_violations, flow_slack_slow and flow_slack_fast. Every run starts from an empty work folder, since ORFS would otherwise reuse stages of an earlier run.

## Set-up

The flow synthesises rtl/gr_seq.sv with flow/gr_clkgate_hd.v in place of rtl/gr_clkgate.sv. That file is gr_clkgate as the kit's sky130_fd_sc_hd__dlclkp_1, the same swap that tools/synth_seq.tcl makes, because the stock synthesis would otherwise build the behavioural latch and AND from separate cells. The core is placed at 25 % utilisation (a die 45.4 um square). The flow repairs timing at two corners at once (CORNERS = slow fast) and repairs hold with 0.2 ns to spare.

| Corner | Liberty | Note |
|---|---|---|
| slow | sky130_fd_sc_hd__ss_100C_1v60 | The kit's nearest file to 1.62 V and 85 C, slightly beyond both |
| fast | sky130_fd_sc_hd__ff_n40C_1v95 | The kit's nearest file to 1.98 V and -40 C |

flow/constraint.sdc gives the macro's pins the budgets a datasheet would state, counted from CLK at the pin.

| Pins | Budget |
|---|---|
| CLK | 100 ns. The 10 ns that either half of the cycle can lose at a duty cycle of 40 to 60 % is charged as setup uncertainty between opposite edges |
| CEN, WEN, A, D | Settle 20 ns before the rising edge and may change at it (no hold time at the pin) |
| RSTN | Released within the first 20 ns of the low phase, as the macro benches release it. Its recovery and removal are timed at every flop and at the clock gate |
| Outputs | Settle within 10 ns of the edge that moves them, at the shortest half cycle, into 50 fF |
| RSTN to outputs | 10 ns, as a max delay, since an asserted reset closes the access whatever the clock |

Every pin is driven by a sky130_fd_sc_hd__buf_2. The SDC sets the 5 % derate (0.95 early, 1.05 late), so the flow repairs with it too.

## Figures

The script reads the figures from the flow's own reports and from OpenSTA on the final design.

| Figure | Source |
|---|---|
| violations | The detailed router's violation count (5_2_route.log, which must agree with the markers in 5_route_drc.rpt) plus the nets that the closing check_antennas of the route step finds |
| slack_slow_ns, slack_fast_ns | The worst setup and hold slack at that corner, recovery, removal and the clock-gating check included, with 6_final.odb, the flow's OpenRCX parasitics (6_final.spef) and the 5 % derate, from flow/slack.tcl |

flow/slack.tcl loads one corner at a time and stops when check_setup finds an unclocked register or an unconstrained port. A failed flow, a missing report or a figure that cannot be read makes the script exit non-zero without printing figures.

Note that the router skips the via enclosure rules of the sky130hd LEF that lack a cut class (DRT-0349), and that the flow extracts with one set of nominal rules, so the slow and fast corners share their parasitics.

## Results

These come from `make flow` on commit 0a84434 with this flow added to the working tree, on the extracted routed layout. The same figures came from `signoff sim` of the bench at tt. One run took 68 s of wall time on two cores.

| Figure | Value | Worst check |
|---|---|---|
| violations | 0 | 2 router violations after the first iteration, none after the second |
| slack_slow_ns | 0.623 ns | Removal of write_follow against RSTN. Worst setup 6.308 ns (WLE) |
| slack_fast_ns | 0.264 ns | Removal of write_follow against RSTN. Worst setup 8.698 ns (DLPRE) |

The hold figures are small because the pins have no hold time while the clock tree delays the register clocks by about 1 ns at the slow corner. The flow adds 28 hold buffers for that on the paths from A, D, CEN, WEN and RSTN, which brings the cell area to 1152 um2 (74 % of the core).
