* gr_timer: replica read path that fires SAE
* The replica starts when any select falls, so SAE follows the access gates of
* the read cells at every corner, whatever the reference enables do.
.subckt gr_timer CSB0 CSB1 CSB2 CSB3 RDEN SAE VDD VSS

* start: any select low
xs1n start CSB0 sm1 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.1764 pd=2.26 ps=2.1 $ NAND of the selects, returns low between accesses
xs2n sm1 CSB1 sm2 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.1764 as=0.1764 pd=2.1 ps=2.1 $ NAND of the selects
xs3n sm2 CSB2 sm3 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.1764 as=0.1764 pd=2.1 ps=2.1 $ NAND of the selects
xs4n sm3 CSB3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.1764 as=0.2436 pd=2.1 ps=2.26 $ NAND of the selects
xs1p start CSB0 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ turns on as the select falls; hvt, off for the whole standby
xs2p start CSB1 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as xs1p
xs3p start CSB2 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as xs1p
xs4p start CSB3 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as xs1p

* replica stack hard-wired to a stored 0, on a line precharged to VDD
xna rl start rn VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as the cell access
xpd rn RDEN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2.0 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ L 2.0 against the cell's 0.8, half the current into half the capacitor, so SAE still comes a little later than a read cell sets it; gated by RDEN, so a write leaves the line up and standby leaks through two off devices
xpre rl RDEN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ precharge while no read is open
xcap rl VSS sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5 $ about 25 fF: sets the delay from the select to SAE, swung rail to rail every read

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
