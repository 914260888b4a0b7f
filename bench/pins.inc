* Pin drivers and output loads shared by the whole-macro benches (kit cells come with the run)

* a pin driven from a source through a kit buffer on VDD
.subckt gr_pin in out vdd vss
xbuf in vss vss vdd vdd out sky130_fd_sc_hd__buf_2
.ends gr_pin

* an output's load: a kit flop's D input and 20 fF
.subckt gr_qload q vdd vss
xflop vss q vss vss vdd vdd flop_q sky130_fd_sc_hd__dfxtp_1
cwire q vss 20f
.ends gr_qload
