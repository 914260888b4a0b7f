* gr_wassist: column supplies of the cells' I2 pull-ups, pulsed to VPC on the written column
* Each column supply feeds one half of the rows (RA3), so only the written half follows the pulse.
* The pulse ends a few nanoseconds after WE rises, because every stored 0 of the
* written column draws current through I1 while its column supply sits at VPC.
.subckt gr_wassist WS0 WS1 WS2 WS3 RA3 WE VCSL0 VCSL1 VCSL2 VCSL3 VCSU0 VCSU1 VCSU2 VCSU3
+ VDD VPC VSS

* pulse timer: armed while WE is low, runs down through a long NMOS once WE rises
xtp armed_n WE VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ re-arms in the low phase
* The WE switch sits above the long pair, so the pair's nodes and channels stay
* at VSS between writes and only the capacitor is recharged. The channels take
* a share of armed_n's charge when the switch closes, so the pair is long.
xtn3 armed_n WE tm VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0882 pd=1.42 ps=1.26 $ minimum
xtn1 tm VDD tw VSS sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.0882 as=0.0882 pd=1.26 ps=1.26 $ long pair: the pulse covers the select wait and the flip
xtn2 tw VDD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.0882 as=0.1218 pd=1.26 ps=1.42 $ an NMOS, so the pulse stretches where the write is slow
xtc armed_n VSS sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5 $ about 40 fF; a shorter pulse at tt spares the written 0s (doc/energy.md, attempt 12)
xb1n armed_b armed_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ L 2 lengthens the pulse more at fs, -40 C than at tt (write bench)
xb1p armed_b armed_n VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ hvt: standby leakage
xb2n armed armed_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xb2p armed armed_b VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ hvt: standby leakage

* pulse: WE and armed, once for the eight columns
xpn1 pulse_b WE pm VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0882 pd=1.42 ps=1.26 $ minimum
xpn2 pm armed VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0882 as=0.1218 pd=1.26 ps=1.42 $ minimum
xpp1 pulse_b WE VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ hvt: standby leakage
xpp2 pulse_b armed VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ hvt: standby leakage
xpin pulse pulse_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ eight column gates
xpip pulse pulse_b VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ eight column gates

* row half
xhn ra3_b RA3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xhp ra3_b RA3 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ hvt: standby leakage
xg0 WS0 ra3_b pulse VCSL0 VDD VPC VSS gr_wassist_column
xg1 WS1 ra3_b pulse VCSL1 VDD VPC VSS gr_wassist_column
xg2 WS2 ra3_b pulse VCSL2 VDD VPC VSS gr_wassist_column
xg3 WS3 ra3_b pulse VCSL3 VDD VPC VSS gr_wassist_column
xg4 WS0 RA3 pulse VCSU0 VDD VPC VSS gr_wassist_column
xg5 WS1 RA3 pulse VCSU1 VDD VPC VSS gr_wassist_column
xg6 WS2 RA3 pulse VCSU2 VDD VPC VSS gr_wassist_column
xg7 WS3 RA3 pulse VCSU3 VDD VPC VSS gr_wassist_column
.ends gr_wassist

* one column supply: VPC while WS, HALF and the pulse are all high, VDD otherwise
.subckt gr_wassist_column WS HALF PULSE VCS VDD VPC VSS
xn1 sel_b WS m1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0882 pd=1.42 ps=1.26 $ minimum
xn2 m1 PULSE m2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0882 as=0.0882 pd=1.26 ps=1.26 $ minimum
xn3 m2 HALF VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0882 as=0.1218 pd=1.26 ps=1.42 $ row half, settled with the address
xp1 sel_b WS VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ hvt: standby leakage
xp2 sel_b PULSE VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ hvt: standby leakage
xp3 sel_b HALF VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ hvt: standby leakage
xn4 sel sel_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ turns the wide drop NMOS off at the end of the pulse
xp4 sel sel_b VDD VDD sky130_fd_pr__pfet_01v8_hvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ drives the two supply switches
xhead VCS sel VDD VDD sky130_fd_pr__pfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ no faster than the whole column's return, whose rise kicks Q of a held 0 through I2's channel
xdropn VCS sel VPC VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ lvt: with its source at VPC 0.84 V a standard device stalls the drawn supply near 1.0 V at ss, -40 C; 4 um so the supply is down before the select opens at ss, -40 C, where 2 um lost a 1 of the mismatch run; its leakage counts eight times in standby
xdropp VCS sel_b VPC VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ finishes the drop to VPC, where the NMOS has too little gate drive at ss, -40 C
.ends gr_wassist_column
