* gr_coldec: column selects and reference enables
.subckt gr_coldec CA0 CA1 CSE RDEN WE CSB0 CSB1 CSB2 CSB3 CS0 CS1 CS2 CS3
+ WS0 WS1 WS2 WS3 REFA REFB REFAB REFBB VDD VSS

* address complements
XCA0B_N CA0B CA0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XCA0B_P CA0B CA0 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ 1.5x N, a new address rising has slack
XCA1B_N CA1B CA1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XCA1B_P CA1B CA1 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ 1.5x N

* enable replica of the CA1 inverter
* CSE sees the load of the CA1 pin and REPLICA_B that of CA1B, so the delay up
* to REPLICA_B tracks the slower address bit at every corner. Dummy gates hold
* one input at VSS and never switch.
XREPLICA_B_N REPLICA_B CSE VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as CA1B
XREPLICA_B_P REPLICA_B CSE VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ as CA1B
XCSE_LOAD1_N DUMMY1 CSE DUMMY1_STACK VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0882 pd=1.42 ps=1.26 $ decode input load
XCSE_LOAD1_M DUMMY1_STACK VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0882 as=0.1218 pd=1.26 ps=1.42 $ decode input load
XCSE_LOAD1_P DUMMY1 CSE VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ decode input load
XCSE_LOAD1_Q DUMMY1 VSS VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ decode input load
XCSE_LOAD2_N DUMMY2 CSE DUMMY2_STACK VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0882 pd=1.42 ps=1.26 $ decode input load
XCSE_LOAD2_M DUMMY2_STACK VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0882 as=0.1218 pd=1.26 ps=1.42 $ decode input load
XCSE_LOAD2_P DUMMY2 CSE VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ decode input load
XCSE_LOAD2_Q DUMMY2 VSS VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ decode input load
XCSE_LOAD3_N DUMMY3 CSE DUMMY3_STACK VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0882 pd=1.42 ps=1.26 $ reference gate input load
XCSE_LOAD3_M DUMMY3_STACK VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0882 as=0.1218 pd=1.26 ps=1.42 $ reference gate input load
XCSE_LOAD3_P DUMMY3 CSE VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ reference gate input load
XCSE_LOAD3_Q DUMMY3 VSS VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ reference gate input load
XREPLICA_LOAD1_N DUMMY4 REPLICA_B DUMMY4_STACK VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0882 pd=1.42 ps=1.26 $ decode input load
XREPLICA_LOAD1_M DUMMY4_STACK VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0882 as=0.1218 pd=1.26 ps=1.42 $ decode input load
XREPLICA_LOAD1_P DUMMY4 REPLICA_B VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ decode input load
XREPLICA_LOAD1_Q DUMMY4 VSS VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ decode input load
XREPLICA_LOAD2_N DUMMY5 REPLICA_B DUMMY5_STACK VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0882 pd=1.42 ps=1.26 $ decode input load
XREPLICA_LOAD2_M DUMMY5_STACK VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0882 as=0.1218 pd=1.26 ps=1.42 $ decode input load
XREPLICA_LOAD2_P DUMMY5 REPLICA_B VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ decode input load
XREPLICA_LOAD2_Q DUMMY5 VSS VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ decode input load

* enable delay
* The replica only matches the address path, so this stage adds the guard
* that makes CSE land at least 0.3 ns after the address at ff. Its pull-down
* runs through a long device whose gate is tied to VDD, which slows only the
* rising enable, and a starved NMOS spreads less over the corners than a
* longer gate chain would. The selects still return high at full speed.
XDELAY_IN_N DELAY_IN REPLICA_B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XDELAY_IN_P DELAY_IN REPLICA_B VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XDELAY_STARVE DELAY_SLOW VDD DELAY_STACK VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2.25 ad=0.1218 as=0.0882 pd=1.42 ps=1.26 $ length sets the guard
XDELAY_SLOW_N DELAY_STACK DELAY_IN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0882 as=0.1218 pd=1.26 ps=1.42 $ minimum
XDELAY_SLOW_P DELAY_SLOW DELAY_IN VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XDELAY_CAP VSS DELAY_SLOW VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.75 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ gate load, cheaper guard than a longer starve device
XCSE_LATE_N CSE_LATE DELAY_SLOW VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XCSE_LATE_P CSE_LATE DELAY_SLOW VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ six decode gates

* decode, CSE_LATE on top because it arrives last
XSEL0B_N1 SEL0B CSE_LATE SEL0_STACK1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0882 pd=1.42 ps=1.26 $ minimum
XSEL0B_N2 SEL0_STACK1 CA0B SEL0_STACK2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0882 as=0.0882 pd=1.26 ps=1.26 $ minimum
XSEL0B_N3 SEL0_STACK2 CA1B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0882 as=0.1218 pd=1.26 ps=1.42 $ minimum
XSEL0B_P1 SEL0B CSE_LATE VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XSEL0B_P2 SEL0B CA0B VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XSEL0B_P3 SEL0B CA1B VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XSEL1B_N1 SEL1B CSE_LATE SEL1_STACK1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0882 pd=1.42 ps=1.26 $ minimum
XSEL1B_N2 SEL1_STACK1 CA0 SEL1_STACK2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0882 as=0.0882 pd=1.26 ps=1.26 $ minimum
XSEL1B_N3 SEL1_STACK2 CA1B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0882 as=0.1218 pd=1.26 ps=1.42 $ minimum
XSEL1B_P1 SEL1B CSE_LATE VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XSEL1B_P2 SEL1B CA0 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XSEL1B_P3 SEL1B CA1B VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XSEL2B_N1 SEL2B CSE_LATE SEL2_STACK1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0882 pd=1.42 ps=1.26 $ minimum
XSEL2B_N2 SEL2_STACK1 CA0B SEL2_STACK2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0882 as=0.0882 pd=1.26 ps=1.26 $ minimum
XSEL2B_N3 SEL2_STACK2 CA1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0882 as=0.1218 pd=1.26 ps=1.42 $ minimum
XSEL2B_P1 SEL2B CSE_LATE VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XSEL2B_P2 SEL2B CA0B VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XSEL2B_P3 SEL2B CA1 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XSEL3B_N1 SEL3B CSE_LATE SEL3_STACK1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0882 pd=1.42 ps=1.26 $ minimum
XSEL3B_N2 SEL3_STACK1 CA0 SEL3_STACK2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0882 as=0.0882 pd=1.26 ps=1.26 $ minimum
XSEL3B_N3 SEL3_STACK2 CA1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0882 as=0.1218 pd=1.26 ps=1.42 $ minimum
XSEL3B_P1 SEL3B CSE_LATE VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XSEL3B_P2 SEL3B CA0 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XSEL3B_P3 SEL3B CA1 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum

* write wait
* In a write the selects open only after WAIT falls, so that the column supply of the
* written column is already down when its access gates open. A stored 0 then has its QB
* at the lowered supply, not stuck a PMOS threshold above Q (see the design note on the
* write assist). The starved NMOS makes the wait longest where the drop is slowest.
XWAIT_DB_P WAIT_DB WE VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ re-arms at once when WE falls
XWAIT_DB_N WAIT_DB WE WAIT_STACK VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0882 pd=1.42 ps=1.26 $ minimum
XWAIT_STARVE WAIT_STACK VDD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=6 ad=0.0882 as=0.1218 pd=1.26 ps=1.42 $ length and capacitor set the wait
XWAIT_CAP WAIT_DB VSS sky130_fd_pr__cap_mim_m3_1 w=4 l=4 $ about 32 fF
XWAITB_N1 WAITB WE WAITB_STACK VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0882 pd=1.42 ps=1.26 $ minimum
XWAITB_N2 WAITB_STACK WAIT_DB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0882 as=0.1218 pd=1.26 ps=1.42 $ minimum
XWAITB_P1 WAITB WE VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XWAITB_P2 WAITB WAIT_DB VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XWAIT_N WAIT WAITB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XWAIT_P WAIT WAITB VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ four select gates

* early write selects for the column supplies
XWS0_N WS0 SEL0B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XWS0_P WS0 SEL0B VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ one gate in gr_wassist
XWS1_N WS1 SEL1B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XWS1_P WS1 SEL1B VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ one gate in gr_wassist
XWS2_N WS2 SEL2B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XWS2_P WS2 SEL2B VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ one gate in gr_wassist
XWS3_N WS3 SEL3B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XWS3_P WS3 SEL3B VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ one gate in gr_wassist

* column switch NMOS gates, held low by WAIT
XCS0_N1 CS0 SEL0B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XCS0_N2 CS0 WAIT VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XCS0_P1 CS0_STACK WAIT VDD VDD sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15 ad=0.58 as=0.29 pd=4.58 ps=2.29 $ series pair, twice the old inverter
XCS0_P2 CS0 SEL0B CS0_STACK VDD sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15 ad=0.29 as=0.58 pd=2.29 ps=4.58 $ 10 fF of switches and the CSB driver
XCS1_N1 CS1 SEL1B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XCS1_N2 CS1 WAIT VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XCS1_P1 CS1_STACK WAIT VDD VDD sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15 ad=0.58 as=0.29 pd=4.58 ps=2.29 $ series pair, twice the old inverter
XCS1_P2 CS1 SEL1B CS1_STACK VDD sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15 ad=0.29 as=0.58 pd=2.29 ps=4.58 $ 10 fF of switches and the CSB driver
XCS2_N1 CS2 SEL2B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XCS2_N2 CS2 WAIT VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XCS2_P1 CS2_STACK WAIT VDD VDD sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15 ad=0.58 as=0.29 pd=4.58 ps=2.29 $ series pair, twice the old inverter
XCS2_P2 CS2 SEL2B CS2_STACK VDD sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15 ad=0.29 as=0.58 pd=2.29 ps=4.58 $ 10 fF of switches and the CSB driver
XCS3_N1 CS3 SEL3B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XCS3_N2 CS3 WAIT VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XCS3_P1 CS3_STACK WAIT VDD VDD sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15 ad=0.58 as=0.29 pd=4.58 ps=2.29 $ series pair, twice the old inverter
XCS3_P2 CS3 SEL3B CS3_STACK VDD sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15 ad=0.29 as=0.58 pd=2.29 ps=4.58 $ 10 fF of switches and the CSB driver

* select drivers, 120 fF each
XCSB0_N CSB0 CS0 VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ full fall within budget at ss
XCSB0_P CSB0 CS0 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ returns high in the low phase
XCSB1_N CSB1 CS1 VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ full fall within budget
XCSB1_P CSB1 CS1 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ returns high in the low phase
XCSB2_N CSB2 CS2 VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ full fall within budget
XCSB2_P CSB2 CS2 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ returns high in the low phase
XCSB3_N CSB3 CS3 VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ full fall within budget
XCSB3_P CSB3 CS3 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ returns high in the low phase

* reference enables of the idle half
* REFA and REFB come one stage after the selects but drive a tenth of their
* load, so the reference cell starts to pull together with the selected cell.
XREFA_ENB_N1 REFA_ENB CSE_LATE REFA_STACK1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0882 pd=1.42 ps=1.26 $ minimum
XREFA_ENB_N2 REFA_STACK1 RDEN REFA_STACK2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0882 as=0.0882 pd=1.26 ps=1.26 $ minimum
XREFA_ENB_N3 REFA_STACK2 CA1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0882 as=0.1218 pd=1.26 ps=1.42 $ minimum
XREFA_ENB_P1 REFA_ENB CSE_LATE VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XREFA_ENB_P2 REFA_ENB RDEN VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XREFA_ENB_P3 REFA_ENB CA1 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XREFB_ENB_N1 REFB_ENB CSE_LATE REFB_STACK1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0882 pd=1.42 ps=1.26 $ minimum
XREFB_ENB_N2 REFB_STACK1 RDEN REFB_STACK2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0882 as=0.0882 pd=1.26 ps=1.26 $ minimum
XREFB_ENB_N3 REFB_STACK2 CA1B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0882 as=0.1218 pd=1.26 ps=1.42 $ minimum
XREFB_ENB_P1 REFB_ENB CSE_LATE VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XREFB_ENB_P2 REFB_ENB RDEN VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XREFB_ENB_P3 REFB_ENB CA1B VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum

XREFA_ON_N REFA_ON REFA_ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XREFA_ON_P REFA_ON REFA_ENB VDD VDD sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as the CS stack, into a select-sized driver
XREFB_ON_N REFB_ON REFB_ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XREFB_ON_P REFB_ON REFB_ENB VDD VDD sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as XREFA_ON_P

XREFAB_N REFAB REFA_ON VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ as a select driver: REFAB is the dummy select track, as long as a select
XREFAB_P REFAB REFA_ON VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as a select driver
XREFBB_N REFBB REFB_ON VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ as XREFAB_N
XREFBB_P REFBB REFB_ON VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as a select driver

XREFA_N REFA REFAB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, falls in the low phase
XREFA_P REFA REFAB VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ 12 fF, tracks the select edge
XREFB_N REFB REFBB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, falls in the low phase
XREFB_P REFB REFBB VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ 12 fF, tracks the select edge
.ends gr_coldec
