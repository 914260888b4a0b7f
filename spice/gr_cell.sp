* gr_cell: column-gated single-ended 7T cell
* I1 (xpu1, xpd1) drives Q from QB. I2 (xpu2, xpd2) drives QB from Q, with its pull-up on the
* column supply VCS, which sits at VPC on the selected column during a write (write assist).
.subckt gr_cell BL WL CSB VCS VDD VSS
xpu1 q qb VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.7 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long hvt: leakage; loses to xpd1 while VCS is at VPC
xpd1 q qb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1.0 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long: read current 15 to 40 uA keeps the sense window wide
xpu2 qb q VCS VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ hvt: leakage
xpd2 qb q VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ sets I2 threshold between read and write levels
xna BL ag q VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ lvt for the write of 1; long for leakage and the read of 1
xpg ag CSB WL VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ passes WL while CSB is low
xng ag CSB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ grounds the access gate while CSB is high
.ends gr_cell
