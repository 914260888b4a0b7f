* gr_ref: reference cell, the read path of a stored 0 twice in series, for a little under half the read current
.subckt gr_ref DBL REF VDD VSS
xna1 DBL REF n1 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as the cell access
xpd1 n1 VDD n2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1.0 ad=0.1218 as=0.0882 pd=1.42 ps=1.26 $ longer than the cell's 0.8, so the reference sits below half the read current and leaves more of the split to a 0
xna2 n2 REF n3 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.0882 as=0.0882 pd=1.26 ps=1.26 $ second copy halves the current
xpd2 n3 VDD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1.0 ad=0.0882 as=0.1218 pd=1.26 ps=1.42 $ as xpd1
.ends gr_ref
