* gr_timer: replica read path that fires SAE
* The replica starts from the reference enables, which the column decoder times
* with the same replica as the selects, so SAE follows the real access gate.
.subckt gr_timer REFAB REFBB RDEN SAE VDD VSS

* start: either reference enable high
xs1n start REFAB sm VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.1764 pd=2.26 ps=2.1 $ NAND of the complements
xs2n sm REFBB VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.1764 as=0.2436 pd=2.1 ps=2.26 $ NAND of the complements
xs1p start REFAB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ rises as fast as a reference gate
xs2p start REFBB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ rises as fast as a reference gate

* replica stack hard-wired to a stored 0, on a line precharged to VDD
xna rl start rn VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as the cell access
xpd rn start VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1.0 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as the cell pull-down; gated by start, so standby leaks through two off devices
xpre rl RDEN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ precharge while no read is open
xcap rl VSS sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ about 50 fF: the line falls to half VDD near 1 ns after the access gate at tt

* RDEN-gated detector
xd1n rlb rl VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ trips near half VDD
xd1p rlb rl VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ hvt: it is off in standby
xd2n saeb rlb dm VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.1764 pd=2.26 ps=2.1 $ NAND with RDEN
xd2m dm RDEN VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.1764 as=0.2436 pd=2.1 ps=2.26 $ NAND with RDEN
xd2p saeb rlb VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ hvt: standby leakage
xd2q saeb RDEN VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ hvt: standby leakage
xd3n SAE saeb VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ four sense amplifiers and the SAE wire
xd3p SAE saeb VDD VDD sky130_fd_pr__pfet_01v8_hvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ four sense amplifiers and the SAE wire; hvt, because it is off in standby
.ends gr_timer
