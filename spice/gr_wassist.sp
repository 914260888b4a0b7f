* gr_wassist: column supplies of the cells' I2 pull-ups, pulsed to VPC on the written column
* The pulse ends a few nanoseconds after WE rises, because every stored 0 of the
* written column draws current through I1 while its column supply sits at VPC.
.subckt gr_wassist WS0 WS1 WS2 WS3 WE VCS0 VCS1 VCS2 VCS3 VDD VPC VSS

* pulse timer: armed while WE is low, runs down through a long NMOS once WE rises
xtp armed_n WE VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ re-arms in the low phase
xtn1 armed_n WE tm VSS sky130_fd_pr__nfet_01v8 w=0.42 l=7 ad=0.1218 as=0.0882 pd=1.42 ps=1.26 $ long pair: the pulse covers the select wait and the flip
xtn2 tm WE VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=7 ad=0.0882 as=0.1218 pd=1.26 ps=1.42 $ an NMOS, so the pulse stretches where the write is slow
xtc armed_n VSS sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ about 50 fF
xb1n armed_b armed_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xb1p armed_b armed_n VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ hvt: standby leakage
xb2n armed armed_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ four column gates
xb2p armed armed_b VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ four column gates

xg0 WS0 WE armed VCS0 VDD VPC VSS gr_wassist_column
xg1 WS1 WE armed VCS1 VDD VPC VSS gr_wassist_column
xg2 WS2 WE armed VCS2 VDD VPC VSS gr_wassist_column
xg3 WS3 WE armed VCS3 VDD VPC VSS gr_wassist_column
.ends gr_wassist

* one column supply: VPC while WS, WE and the pulse are all high, VDD otherwise
.subckt gr_wassist_column WS WE ARMED VCS VDD VPC VSS
xn1 sel_b WS m1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0882 pd=1.42 ps=1.26 $ minimum
xn2 m1 WE m2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0882 as=0.0882 pd=1.26 ps=1.26 $ minimum
xn3 m2 ARMED VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0882 as=0.1218 pd=1.26 ps=1.42 $ minimum
xp1 sel_b WS VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ hvt: standby leakage
xp2 sel_b WE VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ hvt: standby leakage
xp3 sel_b ARMED VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ hvt: standby leakage
xn4 sel sel_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ turns the wide drop NMOS off at the end of the pulse
xp4 sel sel_b VDD VDD sky130_fd_pr__pfet_01v8_hvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ drives the two supply switches
xhead VCS sel VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ restores about 60 fF of column supply to VDD
xdropn VCS sel VPC VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ lvt: with its source at VPC 0.84 V a standard device stalls the drawn supply near 1.0 V at ss, -40 C
xdropp VCS sel_b VPC VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ finishes the drop to VPC, where the NMOS has too little gate drive at ss, -40 C
.ends gr_wassist_column
