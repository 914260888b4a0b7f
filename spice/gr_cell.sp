* gr_cell: column-gated single-ended 7T cell
* I1 (xpu1, xpd1) drives Q from QB. I2 (xpu2, xpd2) drives QB from Q, with its pull-up on the
* column supply VCS, which sits at VPC on the selected column during a write (write assist).
.subckt gr_cell BL WL CSB VCS VDD VSS
xpu1 q qb VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak, so a stored 0 holds with QB at VPC at ff, 85 C
xpd1 q qb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ read current 25 to 60 uA; longer lifts the read level of a 0 past I2 at sf, 85 C
xpu2 qb q VCS VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ lvt, so QB follows VCS down; L 1.25 for leakage (1.7 nA at ff)
xpd2 qb q VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ lvt and wide: pulls QB down from the write level of Q within the pulse at fs, -40 C; L 0.25 keeps I2 above the read level at sf, 85 C
xna BL ag q VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ lvt for the write of 1; long for leakage and the read of 1
xpg ag CSB WL VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ passes WL while CSB is low
xng ag CSB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ grounds the access gate while CSB is high
.ends gr_cell
