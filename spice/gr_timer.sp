* gr_timer: replica read path that fires SAE
.subckt gr_timer WLE CSE RDEN SAE VDD VSS

* word-line replica: predecode-like pair of stages and a WL driver into a row's load
xw1n w1 WLE VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as a predecoder stage
xw1p w1 WLE VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as a predecoder stage
xw2n w2 w1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as a row NAND
xw2p w2 w1 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as a row NAND
xw3n w3 w2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as a row NAND
xw3p w3 w2 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as a row NAND
xw4n dwl w3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as the WL driver
xw4p dwl w3 VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=4.1 ps=4.1 $ as the WL driver
xwload dwl VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=6.72 l=0.35 ad=1.949 as=1.949 pd=14.02 ps=14.02 $ 16 access-gate pass devices of a row

* select replica at a quarter scale, read cycles only, so writes burn no replica current
xc1n c1 CSE cm VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0882 pd=1.42 ps=1.26 $ CSE and RDEN, as a predecoder NAND
xc1m cm RDEN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0882 as=0.1218 pd=1.26 ps=1.42 $ minimum
xc1p c1 CSE VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xc1q c1 RDEN VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xc2n c2 c1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as a predecoder stage
xc2p c2 c1 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as a predecoder stage
xc3n dcsb c2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ quarter of a select driver
xc3p dcsb c2 VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ quarter of a select driver
xcloadp VDD dcsb VDD VDD sky130_fd_pr__pfet_01v8_lvt w=6.72 l=0.35 ad=1.949 as=1.949 pd=14.02 ps=14.02 $ gates of 16 cells' pass devices
xcloadn VSS dcsb VSS VSS sky130_fd_pr__nfet_01v8 w=6.72 l=0.15 ad=1.949 as=1.949 pd=14.02 ps=14.02 $ gates of 16 cells' grounding devices

* replica access gate, as in a cell
xpg dag dcsb dwl VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as the cell
xng dag dcsb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as the cell

* replica stack hard-wired to a stored 0, on a line precharged to VDD
xna rl dag rn VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as the cell access
xpd rn VDD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1.0 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as the cell pull-down
xpre rl RDEN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ precharge while no read is open
xcap rl VSS sky130_fd_pr__cap_mim_m3_1 w=4 l=4 $ sets the replica delay, with the line's own junctions

* RDEN-gated detector
xd1n rlb rl VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ trips near half VDD
xd1p rlb rl VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ trips near half VDD
xd2n saeb rlb dm VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.1764 pd=2.26 ps=2.1 $ NAND with RDEN
xd2m dm RDEN VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.1764 as=0.2436 pd=2.1 ps=2.26 $ NAND with RDEN
xd2p saeb rlb VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ hvt: standby leakage
xd2q saeb RDEN VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ hvt: standby leakage
xd3n SAE saeb VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ four sense amplifiers and the SAE wire
xd3p SAE saeb VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ four sense amplifiers and the SAE wire
.ends gr_timer
