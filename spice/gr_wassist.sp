* gr_wassist: column supplies of the cells' I2 pull-ups, dropped to VPC on the written column
.subckt gr_wassist CS0 CS1 CS2 CS3 WE VCS0 VCS1 VCS2 VCS3 VDD VPC VSS
xg0 CS0 WE VCS0 VDD VPC VSS gr_wassist_column
xg1 CS1 WE VCS1 VDD VPC VSS gr_wassist_column
xg2 CS2 WE VCS2 VDD VPC VSS gr_wassist_column
xg3 CS3 WE VCS3 VDD VPC VSS gr_wassist_column
.ends gr_wassist

* one column supply: VDD while idle or reading, VPC while CS and WE are both high
.subckt gr_wassist_column CS WE VCS VDD VPC VSS
xn1 sel_b CS mid VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0882 pd=1.42 ps=1.26 $ minimum
xn2 mid WE VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0882 as=0.1218 pd=1.26 ps=1.42 $ minimum
xp1 sel_b CS VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ hvt: standby leakage
xp2 sel_b WE VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ hvt: standby leakage
xn3 sel sel_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xp3 sel sel_b VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives the two supply switches
xhead VCS sel VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ restores about 60 fF of column supply to VDD in the low phase
xdrop VCS sel VPC VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.3 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ pulls the column supply to VPC in about 2 ns; L 0.3 trims its leak from VDD to VPC
.ends gr_wassist_column
