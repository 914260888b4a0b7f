* gr_seq through d_cosim on Icarus, with kit buffers on its outputs

* Model line with this checkout's paths, written by make cosim
.include $ROOT/build/gr_seq_cosim.mod

.subckt gr_seq_dc CLK RSTN CEN WEN A0 A1 A2 A3 A4 A5 D0 D1 D2 D3
+ RA0 RA1 RA2 RA3 CA0 CA1 WLE CSE RDEN WE DW0 DW1 DW2 DW3 DLPRE VDD VSS

* Inputs sliced at half the supply
ain [CLK RSTN CEN WEN A0 A1 A2 A3 A4 A5 D0 D1 D2 D3]
+ [clk_d rstn_d cen_d wen_d a0_d a1_d a2_d a3_d a4_d a5_d d0_d d1_d d2_d d3_d] gr_seq_adc

* Sequencer
adig [clk_d rstn_d cen_d wen_d a0_d a1_d a2_d a3_d a4_d a5_d d0_d d1_d d2_d d3_d]
+ [ra0_q ra1_q ra2_q ra3_q ca0_q ca1_q wle_q cse_q rden_q we_q dw0_q dw1_q dw2_q dw3_q dlpre_q]
+ gr_seq_vlog

* Outputs through kit buffers on VDD
aout [ra0_q ra1_q ra2_q ra3_q ca0_q ca1_q wle_q cse_q rden_q we_q dw0_q dw1_q dw2_q dw3_q dlpre_q]
+ [ra0_a ra1_a ra2_a ra3_a ca0_a ca1_a wle_a cse_a rden_a we_a dw0_a dw1_a dw2_a dw3_a dlpre_a]
+ gr_seq_dac
Xout_RA0 ra0_a VSS VSS VDD VDD RA0 sky130_fd_sc_hd__buf_2
Xout_RA1 ra1_a VSS VSS VDD VDD RA1 sky130_fd_sc_hd__buf_2
Xout_RA2 ra2_a VSS VSS VDD VDD RA2 sky130_fd_sc_hd__buf_2
Xout_RA3 ra3_a VSS VSS VDD VDD RA3 sky130_fd_sc_hd__buf_2
Xout_CA0 ca0_a VSS VSS VDD VDD CA0 sky130_fd_sc_hd__buf_2
Xout_CA1 ca1_a VSS VSS VDD VDD CA1 sky130_fd_sc_hd__buf_2
Xout_WLE wle_a VSS VSS VDD VDD WLE sky130_fd_sc_hd__buf_2
Xout_CSE cse_a VSS VSS VDD VDD CSE sky130_fd_sc_hd__buf_2
Xout_RDEN rden_a VSS VSS VDD VDD RDEN sky130_fd_sc_hd__buf_2
Xout_WE we_a VSS VSS VDD VDD WE sky130_fd_sc_hd__buf_2
Xout_DW0 dw0_a VSS VSS VDD VDD DW0 sky130_fd_sc_hd__buf_2
Xout_DW1 dw1_a VSS VSS VDD VDD DW1 sky130_fd_sc_hd__buf_2
Xout_DW2 dw2_a VSS VSS VDD VDD DW2 sky130_fd_sc_hd__buf_2
Xout_DW3 dw3_a VSS VSS VDD VDD DW3 sky130_fd_sc_hd__buf_2
Xout_DLPRE dlpre_a VSS VSS VDD VDD DLPRE sky130_fd_sc_hd__buf_2

* Bridge timing
* Slicer 100 ps, d_cosim 100 ps (in the model line) and a 250 ps ramp into the
* buf_2 put CLK to output near a kit flop's 0.5 ns. Keep both delays at 100 ps
* or more, because with 10 ps the Icarus shim reports time reversals when
* ngspice cuts a step back across a clock edge.
.model gr_seq_adc adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=100p fall_delay=100p
.model gr_seq_dac dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=250p t_fall=250p

.ends gr_seq_dc
