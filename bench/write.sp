* gr_core write in transient: column 0 of the four slices on the drawn array, every cell free
.include spice/gr_core.sp
.include spice/gr_wires.sp
.include bench/pins.inc

* supplies through 10 ohm; the core carries its own decoupling
vdd vdd_src 0 {vdd}
rvdd vdd_src vdd 10
vpc vpc_src 0 {vpc}
rvpc vpc_src vpc 10

* control bus from sources through kit buffers, as the sequencer drives it
* Two writes of row 5, column 0: D = 1010, then D = 0101. Enables open 0.5 ns
* after each rising clock edge and close 0.5 ns after the falling one.
vpin vpin 0 {vdd}
vhigh high_src 0 {vdd}
vlow low_src 0 0
venable enable_src 0 pwl(0 0 100.5n 0 100.6n {vdd} 150.5n {vdd} 150.6n 0 200.5n 0 200.6n {vdd} 250.5n {vdd} 250.6n 0)
vprecharge precharge_src 0 pwl(0 {vdd} 100.5n {vdd} 100.6n 0 150.5n 0 150.6n {vdd} 200.5n {vdd} 200.6n 0 250.5n 0 250.6n {vdd})
vdata_a data_a_src 0 pwl(0 0 100.4n 0 100.5n {vdd} 200.4n {vdd} 200.5n 0)
vdata_b data_b_src 0 pwl(0 {vdd} 100.4n {vdd} 100.5n 0 200.4n 0 200.5n {vdd})
xpin_ra0 high_src ra0 vpin 0 gr_pin
xpin_ra1 low_src ra1 vpin 0 gr_pin
xpin_ra2 high_src ra2 vpin 0 gr_pin
xpin_ra3 low_src ra3 vpin 0 gr_pin
xpin_ca0 low_src ca0 vpin 0 gr_pin
xpin_ca1 low_src ca1 vpin 0 gr_pin
xpin_wle enable_src wle vpin 0 gr_pin
xpin_cse enable_src cse vpin 0 gr_pin
xpin_we enable_src we vpin 0 gr_pin
xpin_rden low_src rden vpin 0 gr_pin
xpin_dlpre precharge_src dlpre vpin 0 gr_pin
xpin_dw0 data_a_src dw0 vpin 0 gr_pin
xpin_dw1 data_b_src dw1 vpin 0 gr_pin
xpin_dw2 data_a_src dw2 vpin 0 gr_pin
xpin_dw3 data_b_src dw3 vpin 0 gr_pin

* the core as the macro has it, with the array's extracted netlist and couplings under signoff
xcore ra0 ra1 ra2 ra3 ca0 ca1 wle cse rden we dw0 dw1 dw2 dw3 dlpre q0 q1 q2 q3 vdd vpc 0 gr_core

* each output loads a flop input and 20 fF
xload0 q0 vpin 0 gr_qload
xload1 q1 vpin 0 gr_qload
xload2 q2 vpin 0 gr_qload
xload3 q3 vpin 0 gr_qload

* Slices 0 and 2 start with every cell at 0 and write a 1 into row 5, slices 1 and 3 the reverse,
* so the other 15 cells of each written column hold the opposite of the value written. The second
* write reverses row 5. Columns 0, 4, 8 and 12 share select 0 and column supply 0.
* Each Q starts through 1 kohm to its value while START is high, and START falls to 0 in the
* first picosecond, so every cell runs free from then on (.ic nodes cost each iteration of the
* operating point a pass over the whole circuit). The cell's own inverter sets QB.
vstart start 0 pwl(0 1 1p 0)
bstart0 xcore.xarray.xc0_0_q 0 i = 1m * v(start) * v(xcore.xarray.xc0_0_q)
bstart1 xcore.xarray.xc1_0_q 0 i = 1m * v(start) * v(xcore.xarray.xc1_0_q)
bstart2 xcore.xarray.xc2_0_q 0 i = 1m * v(start) * v(xcore.xarray.xc2_0_q)
bstart3 xcore.xarray.xc3_0_q 0 i = 1m * v(start) * v(xcore.xarray.xc3_0_q)
bstart4 xcore.xarray.xc4_0_q 0 i = 1m * v(start) * v(xcore.xarray.xc4_0_q)
bstart5 xcore.xarray.xc5_0_q 0 i = 1m * v(start) * v(xcore.xarray.xc5_0_q)
bstart6 xcore.xarray.xc6_0_q 0 i = 1m * v(start) * v(xcore.xarray.xc6_0_q)
bstart7 xcore.xarray.xc7_0_q 0 i = 1m * v(start) * v(xcore.xarray.xc7_0_q)
bstart8 xcore.xarray.xc8_0_q 0 i = 1m * v(start) * v(xcore.xarray.xc8_0_q)
bstart9 xcore.xarray.xc9_0_q 0 i = 1m * v(start) * v(xcore.xarray.xc9_0_q)
bstart10 xcore.xarray.xc10_0_q 0 i = 1m * v(start) * v(xcore.xarray.xc10_0_q)
bstart11 xcore.xarray.xc11_0_q 0 i = 1m * v(start) * v(xcore.xarray.xc11_0_q)
bstart12 xcore.xarray.xc12_0_q 0 i = 1m * v(start) * v(xcore.xarray.xc12_0_q)
bstart13 xcore.xarray.xc13_0_q 0 i = 1m * v(start) * v(xcore.xarray.xc13_0_q)
bstart14 xcore.xarray.xc14_0_q 0 i = 1m * v(start) * v(xcore.xarray.xc14_0_q)
bstart15 xcore.xarray.xc15_0_q 0 i = 1m * v(start) * v(xcore.xarray.xc15_0_q)
bstart16 xcore.xarray.xc0_1_q 0 i = 1m * v(start) * v(xcore.xarray.xc0_1_q)
bstart17 xcore.xarray.xc1_1_q 0 i = 1m * v(start) * v(xcore.xarray.xc1_1_q)
bstart18 xcore.xarray.xc2_1_q 0 i = 1m * v(start) * v(xcore.xarray.xc2_1_q)
bstart19 xcore.xarray.xc3_1_q 0 i = 1m * v(start) * v(xcore.xarray.xc3_1_q)
bstart20 xcore.xarray.xc4_1_q 0 i = 1m * v(start) * v(xcore.xarray.xc4_1_q)
bstart21 xcore.xarray.xc5_1_q 0 i = 1m * v(start) * v(xcore.xarray.xc5_1_q)
bstart22 xcore.xarray.xc6_1_q 0 i = 1m * v(start) * v(xcore.xarray.xc6_1_q)
bstart23 xcore.xarray.xc7_1_q 0 i = 1m * v(start) * v(xcore.xarray.xc7_1_q)
bstart24 xcore.xarray.xc8_1_q 0 i = 1m * v(start) * v(xcore.xarray.xc8_1_q)
bstart25 xcore.xarray.xc9_1_q 0 i = 1m * v(start) * v(xcore.xarray.xc9_1_q)
bstart26 xcore.xarray.xc10_1_q 0 i = 1m * v(start) * v(xcore.xarray.xc10_1_q)
bstart27 xcore.xarray.xc11_1_q 0 i = 1m * v(start) * v(xcore.xarray.xc11_1_q)
bstart28 xcore.xarray.xc12_1_q 0 i = 1m * v(start) * v(xcore.xarray.xc12_1_q)
bstart29 xcore.xarray.xc13_1_q 0 i = 1m * v(start) * v(xcore.xarray.xc13_1_q)
bstart30 xcore.xarray.xc14_1_q 0 i = 1m * v(start) * v(xcore.xarray.xc14_1_q)
bstart31 xcore.xarray.xc15_1_q 0 i = 1m * v(start) * v(xcore.xarray.xc15_1_q)
bstart32 xcore.xarray.xc0_2_q 0 i = 1m * v(start) * v(xcore.xarray.xc0_2_q)
bstart33 xcore.xarray.xc1_2_q 0 i = 1m * v(start) * v(xcore.xarray.xc1_2_q)
bstart34 xcore.xarray.xc2_2_q 0 i = 1m * v(start) * v(xcore.xarray.xc2_2_q)
bstart35 xcore.xarray.xc3_2_q 0 i = 1m * v(start) * v(xcore.xarray.xc3_2_q)
bstart36 xcore.xarray.xc4_2_q 0 i = 1m * v(start) * v(xcore.xarray.xc4_2_q)
bstart37 xcore.xarray.xc5_2_q 0 i = 1m * v(start) * v(xcore.xarray.xc5_2_q)
bstart38 xcore.xarray.xc6_2_q 0 i = 1m * v(start) * v(xcore.xarray.xc6_2_q)
bstart39 xcore.xarray.xc7_2_q 0 i = 1m * v(start) * v(xcore.xarray.xc7_2_q)
bstart40 xcore.xarray.xc8_2_q 0 i = 1m * v(start) * v(xcore.xarray.xc8_2_q)
bstart41 xcore.xarray.xc9_2_q 0 i = 1m * v(start) * v(xcore.xarray.xc9_2_q)
bstart42 xcore.xarray.xc10_2_q 0 i = 1m * v(start) * v(xcore.xarray.xc10_2_q)
bstart43 xcore.xarray.xc11_2_q 0 i = 1m * v(start) * v(xcore.xarray.xc11_2_q)
bstart44 xcore.xarray.xc12_2_q 0 i = 1m * v(start) * v(xcore.xarray.xc12_2_q)
bstart45 xcore.xarray.xc13_2_q 0 i = 1m * v(start) * v(xcore.xarray.xc13_2_q)
bstart46 xcore.xarray.xc14_2_q 0 i = 1m * v(start) * v(xcore.xarray.xc14_2_q)
bstart47 xcore.xarray.xc15_2_q 0 i = 1m * v(start) * v(xcore.xarray.xc15_2_q)
bstart48 xcore.xarray.xc0_3_q 0 i = 1m * v(start) * v(xcore.xarray.xc0_3_q)
bstart49 xcore.xarray.xc1_3_q 0 i = 1m * v(start) * v(xcore.xarray.xc1_3_q)
bstart50 xcore.xarray.xc2_3_q 0 i = 1m * v(start) * v(xcore.xarray.xc2_3_q)
bstart51 xcore.xarray.xc3_3_q 0 i = 1m * v(start) * v(xcore.xarray.xc3_3_q)
bstart52 xcore.xarray.xc4_3_q 0 i = 1m * v(start) * v(xcore.xarray.xc4_3_q)
bstart53 xcore.xarray.xc5_3_q 0 i = 1m * v(start) * v(xcore.xarray.xc5_3_q)
bstart54 xcore.xarray.xc6_3_q 0 i = 1m * v(start) * v(xcore.xarray.xc6_3_q)
bstart55 xcore.xarray.xc7_3_q 0 i = 1m * v(start) * v(xcore.xarray.xc7_3_q)
bstart56 xcore.xarray.xc8_3_q 0 i = 1m * v(start) * v(xcore.xarray.xc8_3_q)
bstart57 xcore.xarray.xc9_3_q 0 i = 1m * v(start) * v(xcore.xarray.xc9_3_q)
bstart58 xcore.xarray.xc10_3_q 0 i = 1m * v(start) * v(xcore.xarray.xc10_3_q)
bstart59 xcore.xarray.xc11_3_q 0 i = 1m * v(start) * v(xcore.xarray.xc11_3_q)
bstart60 xcore.xarray.xc12_3_q 0 i = 1m * v(start) * v(xcore.xarray.xc12_3_q)
bstart61 xcore.xarray.xc13_3_q 0 i = 1m * v(start) * v(xcore.xarray.xc13_3_q)
bstart62 xcore.xarray.xc14_3_q 0 i = 1m * v(start) * v(xcore.xarray.xc14_3_q)
bstart63 xcore.xarray.xc15_3_q 0 i = 1m * v(start) * v(xcore.xarray.xc15_3_q)
bstart64 xcore.xarray.xc0_4_q 0 i = 1m * v(start) * (v(xcore.xarray.xc0_4_q) - v(vdd))
bstart65 xcore.xarray.xc1_4_q 0 i = 1m * v(start) * (v(xcore.xarray.xc1_4_q) - v(vdd))
bstart66 xcore.xarray.xc2_4_q 0 i = 1m * v(start) * (v(xcore.xarray.xc2_4_q) - v(vdd))
bstart67 xcore.xarray.xc3_4_q 0 i = 1m * v(start) * (v(xcore.xarray.xc3_4_q) - v(vdd))
bstart68 xcore.xarray.xc4_4_q 0 i = 1m * v(start) * (v(xcore.xarray.xc4_4_q) - v(vdd))
bstart69 xcore.xarray.xc5_4_q 0 i = 1m * v(start) * (v(xcore.xarray.xc5_4_q) - v(vdd))
bstart70 xcore.xarray.xc6_4_q 0 i = 1m * v(start) * (v(xcore.xarray.xc6_4_q) - v(vdd))
bstart71 xcore.xarray.xc7_4_q 0 i = 1m * v(start) * (v(xcore.xarray.xc7_4_q) - v(vdd))
bstart72 xcore.xarray.xc8_4_q 0 i = 1m * v(start) * (v(xcore.xarray.xc8_4_q) - v(vdd))
bstart73 xcore.xarray.xc9_4_q 0 i = 1m * v(start) * (v(xcore.xarray.xc9_4_q) - v(vdd))
bstart74 xcore.xarray.xc10_4_q 0 i = 1m * v(start) * (v(xcore.xarray.xc10_4_q) - v(vdd))
bstart75 xcore.xarray.xc11_4_q 0 i = 1m * v(start) * (v(xcore.xarray.xc11_4_q) - v(vdd))
bstart76 xcore.xarray.xc12_4_q 0 i = 1m * v(start) * (v(xcore.xarray.xc12_4_q) - v(vdd))
bstart77 xcore.xarray.xc13_4_q 0 i = 1m * v(start) * (v(xcore.xarray.xc13_4_q) - v(vdd))
bstart78 xcore.xarray.xc14_4_q 0 i = 1m * v(start) * (v(xcore.xarray.xc14_4_q) - v(vdd))
bstart79 xcore.xarray.xc15_4_q 0 i = 1m * v(start) * (v(xcore.xarray.xc15_4_q) - v(vdd))
bstart80 xcore.xarray.xc0_5_q 0 i = 1m * v(start) * (v(xcore.xarray.xc0_5_q) - v(vdd))
bstart81 xcore.xarray.xc1_5_q 0 i = 1m * v(start) * (v(xcore.xarray.xc1_5_q) - v(vdd))
bstart82 xcore.xarray.xc2_5_q 0 i = 1m * v(start) * (v(xcore.xarray.xc2_5_q) - v(vdd))
bstart83 xcore.xarray.xc3_5_q 0 i = 1m * v(start) * (v(xcore.xarray.xc3_5_q) - v(vdd))
bstart84 xcore.xarray.xc4_5_q 0 i = 1m * v(start) * (v(xcore.xarray.xc4_5_q) - v(vdd))
bstart85 xcore.xarray.xc5_5_q 0 i = 1m * v(start) * (v(xcore.xarray.xc5_5_q) - v(vdd))
bstart86 xcore.xarray.xc6_5_q 0 i = 1m * v(start) * (v(xcore.xarray.xc6_5_q) - v(vdd))
bstart87 xcore.xarray.xc7_5_q 0 i = 1m * v(start) * (v(xcore.xarray.xc7_5_q) - v(vdd))
bstart88 xcore.xarray.xc8_5_q 0 i = 1m * v(start) * (v(xcore.xarray.xc8_5_q) - v(vdd))
bstart89 xcore.xarray.xc9_5_q 0 i = 1m * v(start) * (v(xcore.xarray.xc9_5_q) - v(vdd))
bstart90 xcore.xarray.xc10_5_q 0 i = 1m * v(start) * (v(xcore.xarray.xc10_5_q) - v(vdd))
bstart91 xcore.xarray.xc11_5_q 0 i = 1m * v(start) * (v(xcore.xarray.xc11_5_q) - v(vdd))
bstart92 xcore.xarray.xc12_5_q 0 i = 1m * v(start) * (v(xcore.xarray.xc12_5_q) - v(vdd))
bstart93 xcore.xarray.xc13_5_q 0 i = 1m * v(start) * (v(xcore.xarray.xc13_5_q) - v(vdd))
bstart94 xcore.xarray.xc14_5_q 0 i = 1m * v(start) * (v(xcore.xarray.xc14_5_q) - v(vdd))
bstart95 xcore.xarray.xc15_5_q 0 i = 1m * v(start) * (v(xcore.xarray.xc15_5_q) - v(vdd))
bstart96 xcore.xarray.xc0_6_q 0 i = 1m * v(start) * (v(xcore.xarray.xc0_6_q) - v(vdd))
bstart97 xcore.xarray.xc1_6_q 0 i = 1m * v(start) * (v(xcore.xarray.xc1_6_q) - v(vdd))
bstart98 xcore.xarray.xc2_6_q 0 i = 1m * v(start) * (v(xcore.xarray.xc2_6_q) - v(vdd))
bstart99 xcore.xarray.xc3_6_q 0 i = 1m * v(start) * (v(xcore.xarray.xc3_6_q) - v(vdd))
bstart100 xcore.xarray.xc4_6_q 0 i = 1m * v(start) * (v(xcore.xarray.xc4_6_q) - v(vdd))
bstart101 xcore.xarray.xc5_6_q 0 i = 1m * v(start) * (v(xcore.xarray.xc5_6_q) - v(vdd))
bstart102 xcore.xarray.xc6_6_q 0 i = 1m * v(start) * (v(xcore.xarray.xc6_6_q) - v(vdd))
bstart103 xcore.xarray.xc7_6_q 0 i = 1m * v(start) * (v(xcore.xarray.xc7_6_q) - v(vdd))
bstart104 xcore.xarray.xc8_6_q 0 i = 1m * v(start) * (v(xcore.xarray.xc8_6_q) - v(vdd))
bstart105 xcore.xarray.xc9_6_q 0 i = 1m * v(start) * (v(xcore.xarray.xc9_6_q) - v(vdd))
bstart106 xcore.xarray.xc10_6_q 0 i = 1m * v(start) * (v(xcore.xarray.xc10_6_q) - v(vdd))
bstart107 xcore.xarray.xc11_6_q 0 i = 1m * v(start) * (v(xcore.xarray.xc11_6_q) - v(vdd))
bstart108 xcore.xarray.xc12_6_q 0 i = 1m * v(start) * (v(xcore.xarray.xc12_6_q) - v(vdd))
bstart109 xcore.xarray.xc13_6_q 0 i = 1m * v(start) * (v(xcore.xarray.xc13_6_q) - v(vdd))
bstart110 xcore.xarray.xc14_6_q 0 i = 1m * v(start) * (v(xcore.xarray.xc14_6_q) - v(vdd))
bstart111 xcore.xarray.xc15_6_q 0 i = 1m * v(start) * (v(xcore.xarray.xc15_6_q) - v(vdd))
bstart112 xcore.xarray.xc0_7_q 0 i = 1m * v(start) * (v(xcore.xarray.xc0_7_q) - v(vdd))
bstart113 xcore.xarray.xc1_7_q 0 i = 1m * v(start) * (v(xcore.xarray.xc1_7_q) - v(vdd))
bstart114 xcore.xarray.xc2_7_q 0 i = 1m * v(start) * (v(xcore.xarray.xc2_7_q) - v(vdd))
bstart115 xcore.xarray.xc3_7_q 0 i = 1m * v(start) * (v(xcore.xarray.xc3_7_q) - v(vdd))
bstart116 xcore.xarray.xc4_7_q 0 i = 1m * v(start) * (v(xcore.xarray.xc4_7_q) - v(vdd))
bstart117 xcore.xarray.xc5_7_q 0 i = 1m * v(start) * (v(xcore.xarray.xc5_7_q) - v(vdd))
bstart118 xcore.xarray.xc6_7_q 0 i = 1m * v(start) * (v(xcore.xarray.xc6_7_q) - v(vdd))
bstart119 xcore.xarray.xc7_7_q 0 i = 1m * v(start) * (v(xcore.xarray.xc7_7_q) - v(vdd))
bstart120 xcore.xarray.xc8_7_q 0 i = 1m * v(start) * (v(xcore.xarray.xc8_7_q) - v(vdd))
bstart121 xcore.xarray.xc9_7_q 0 i = 1m * v(start) * (v(xcore.xarray.xc9_7_q) - v(vdd))
bstart122 xcore.xarray.xc10_7_q 0 i = 1m * v(start) * (v(xcore.xarray.xc10_7_q) - v(vdd))
bstart123 xcore.xarray.xc11_7_q 0 i = 1m * v(start) * (v(xcore.xarray.xc11_7_q) - v(vdd))
bstart124 xcore.xarray.xc12_7_q 0 i = 1m * v(start) * (v(xcore.xarray.xc12_7_q) - v(vdd))
bstart125 xcore.xarray.xc13_7_q 0 i = 1m * v(start) * (v(xcore.xarray.xc13_7_q) - v(vdd))
bstart126 xcore.xarray.xc14_7_q 0 i = 1m * v(start) * (v(xcore.xarray.xc14_7_q) - v(vdd))
bstart127 xcore.xarray.xc15_7_q 0 i = 1m * v(start) * (v(xcore.xarray.xc15_7_q) - v(vdd))
bstart128 xcore.xarray.xc0_8_q 0 i = 1m * v(start) * v(xcore.xarray.xc0_8_q)
bstart129 xcore.xarray.xc1_8_q 0 i = 1m * v(start) * v(xcore.xarray.xc1_8_q)
bstart130 xcore.xarray.xc2_8_q 0 i = 1m * v(start) * v(xcore.xarray.xc2_8_q)
bstart131 xcore.xarray.xc3_8_q 0 i = 1m * v(start) * v(xcore.xarray.xc3_8_q)
bstart132 xcore.xarray.xc4_8_q 0 i = 1m * v(start) * v(xcore.xarray.xc4_8_q)
bstart133 xcore.xarray.xc5_8_q 0 i = 1m * v(start) * v(xcore.xarray.xc5_8_q)
bstart134 xcore.xarray.xc6_8_q 0 i = 1m * v(start) * v(xcore.xarray.xc6_8_q)
bstart135 xcore.xarray.xc7_8_q 0 i = 1m * v(start) * v(xcore.xarray.xc7_8_q)
bstart136 xcore.xarray.xc8_8_q 0 i = 1m * v(start) * v(xcore.xarray.xc8_8_q)
bstart137 xcore.xarray.xc9_8_q 0 i = 1m * v(start) * v(xcore.xarray.xc9_8_q)
bstart138 xcore.xarray.xc10_8_q 0 i = 1m * v(start) * v(xcore.xarray.xc10_8_q)
bstart139 xcore.xarray.xc11_8_q 0 i = 1m * v(start) * v(xcore.xarray.xc11_8_q)
bstart140 xcore.xarray.xc12_8_q 0 i = 1m * v(start) * v(xcore.xarray.xc12_8_q)
bstart141 xcore.xarray.xc13_8_q 0 i = 1m * v(start) * v(xcore.xarray.xc13_8_q)
bstart142 xcore.xarray.xc14_8_q 0 i = 1m * v(start) * v(xcore.xarray.xc14_8_q)
bstart143 xcore.xarray.xc15_8_q 0 i = 1m * v(start) * v(xcore.xarray.xc15_8_q)
bstart144 xcore.xarray.xc0_9_q 0 i = 1m * v(start) * v(xcore.xarray.xc0_9_q)
bstart145 xcore.xarray.xc1_9_q 0 i = 1m * v(start) * v(xcore.xarray.xc1_9_q)
bstart146 xcore.xarray.xc2_9_q 0 i = 1m * v(start) * v(xcore.xarray.xc2_9_q)
bstart147 xcore.xarray.xc3_9_q 0 i = 1m * v(start) * v(xcore.xarray.xc3_9_q)
bstart148 xcore.xarray.xc4_9_q 0 i = 1m * v(start) * v(xcore.xarray.xc4_9_q)
bstart149 xcore.xarray.xc5_9_q 0 i = 1m * v(start) * v(xcore.xarray.xc5_9_q)
bstart150 xcore.xarray.xc6_9_q 0 i = 1m * v(start) * v(xcore.xarray.xc6_9_q)
bstart151 xcore.xarray.xc7_9_q 0 i = 1m * v(start) * v(xcore.xarray.xc7_9_q)
bstart152 xcore.xarray.xc8_9_q 0 i = 1m * v(start) * v(xcore.xarray.xc8_9_q)
bstart153 xcore.xarray.xc9_9_q 0 i = 1m * v(start) * v(xcore.xarray.xc9_9_q)
bstart154 xcore.xarray.xc10_9_q 0 i = 1m * v(start) * v(xcore.xarray.xc10_9_q)
bstart155 xcore.xarray.xc11_9_q 0 i = 1m * v(start) * v(xcore.xarray.xc11_9_q)
bstart156 xcore.xarray.xc12_9_q 0 i = 1m * v(start) * v(xcore.xarray.xc12_9_q)
bstart157 xcore.xarray.xc13_9_q 0 i = 1m * v(start) * v(xcore.xarray.xc13_9_q)
bstart158 xcore.xarray.xc14_9_q 0 i = 1m * v(start) * v(xcore.xarray.xc14_9_q)
bstart159 xcore.xarray.xc15_9_q 0 i = 1m * v(start) * v(xcore.xarray.xc15_9_q)
bstart160 xcore.xarray.xc0_10_q 0 i = 1m * v(start) * v(xcore.xarray.xc0_10_q)
bstart161 xcore.xarray.xc1_10_q 0 i = 1m * v(start) * v(xcore.xarray.xc1_10_q)
bstart162 xcore.xarray.xc2_10_q 0 i = 1m * v(start) * v(xcore.xarray.xc2_10_q)
bstart163 xcore.xarray.xc3_10_q 0 i = 1m * v(start) * v(xcore.xarray.xc3_10_q)
bstart164 xcore.xarray.xc4_10_q 0 i = 1m * v(start) * v(xcore.xarray.xc4_10_q)
bstart165 xcore.xarray.xc5_10_q 0 i = 1m * v(start) * v(xcore.xarray.xc5_10_q)
bstart166 xcore.xarray.xc6_10_q 0 i = 1m * v(start) * v(xcore.xarray.xc6_10_q)
bstart167 xcore.xarray.xc7_10_q 0 i = 1m * v(start) * v(xcore.xarray.xc7_10_q)
bstart168 xcore.xarray.xc8_10_q 0 i = 1m * v(start) * v(xcore.xarray.xc8_10_q)
bstart169 xcore.xarray.xc9_10_q 0 i = 1m * v(start) * v(xcore.xarray.xc9_10_q)
bstart170 xcore.xarray.xc10_10_q 0 i = 1m * v(start) * v(xcore.xarray.xc10_10_q)
bstart171 xcore.xarray.xc11_10_q 0 i = 1m * v(start) * v(xcore.xarray.xc11_10_q)
bstart172 xcore.xarray.xc12_10_q 0 i = 1m * v(start) * v(xcore.xarray.xc12_10_q)
bstart173 xcore.xarray.xc13_10_q 0 i = 1m * v(start) * v(xcore.xarray.xc13_10_q)
bstart174 xcore.xarray.xc14_10_q 0 i = 1m * v(start) * v(xcore.xarray.xc14_10_q)
bstart175 xcore.xarray.xc15_10_q 0 i = 1m * v(start) * v(xcore.xarray.xc15_10_q)
bstart176 xcore.xarray.xc0_11_q 0 i = 1m * v(start) * v(xcore.xarray.xc0_11_q)
bstart177 xcore.xarray.xc1_11_q 0 i = 1m * v(start) * v(xcore.xarray.xc1_11_q)
bstart178 xcore.xarray.xc2_11_q 0 i = 1m * v(start) * v(xcore.xarray.xc2_11_q)
bstart179 xcore.xarray.xc3_11_q 0 i = 1m * v(start) * v(xcore.xarray.xc3_11_q)
bstart180 xcore.xarray.xc4_11_q 0 i = 1m * v(start) * v(xcore.xarray.xc4_11_q)
bstart181 xcore.xarray.xc5_11_q 0 i = 1m * v(start) * v(xcore.xarray.xc5_11_q)
bstart182 xcore.xarray.xc6_11_q 0 i = 1m * v(start) * v(xcore.xarray.xc6_11_q)
bstart183 xcore.xarray.xc7_11_q 0 i = 1m * v(start) * v(xcore.xarray.xc7_11_q)
bstart184 xcore.xarray.xc8_11_q 0 i = 1m * v(start) * v(xcore.xarray.xc8_11_q)
bstart185 xcore.xarray.xc9_11_q 0 i = 1m * v(start) * v(xcore.xarray.xc9_11_q)
bstart186 xcore.xarray.xc10_11_q 0 i = 1m * v(start) * v(xcore.xarray.xc10_11_q)
bstart187 xcore.xarray.xc11_11_q 0 i = 1m * v(start) * v(xcore.xarray.xc11_11_q)
bstart188 xcore.xarray.xc12_11_q 0 i = 1m * v(start) * v(xcore.xarray.xc12_11_q)
bstart189 xcore.xarray.xc13_11_q 0 i = 1m * v(start) * v(xcore.xarray.xc13_11_q)
bstart190 xcore.xarray.xc14_11_q 0 i = 1m * v(start) * v(xcore.xarray.xc14_11_q)
bstart191 xcore.xarray.xc15_11_q 0 i = 1m * v(start) * v(xcore.xarray.xc15_11_q)
bstart192 xcore.xarray.xc0_12_q 0 i = 1m * v(start) * (v(xcore.xarray.xc0_12_q) - v(vdd))
bstart193 xcore.xarray.xc1_12_q 0 i = 1m * v(start) * (v(xcore.xarray.xc1_12_q) - v(vdd))
bstart194 xcore.xarray.xc2_12_q 0 i = 1m * v(start) * (v(xcore.xarray.xc2_12_q) - v(vdd))
bstart195 xcore.xarray.xc3_12_q 0 i = 1m * v(start) * (v(xcore.xarray.xc3_12_q) - v(vdd))
bstart196 xcore.xarray.xc4_12_q 0 i = 1m * v(start) * (v(xcore.xarray.xc4_12_q) - v(vdd))
bstart197 xcore.xarray.xc5_12_q 0 i = 1m * v(start) * (v(xcore.xarray.xc5_12_q) - v(vdd))
bstart198 xcore.xarray.xc6_12_q 0 i = 1m * v(start) * (v(xcore.xarray.xc6_12_q) - v(vdd))
bstart199 xcore.xarray.xc7_12_q 0 i = 1m * v(start) * (v(xcore.xarray.xc7_12_q) - v(vdd))
bstart200 xcore.xarray.xc8_12_q 0 i = 1m * v(start) * (v(xcore.xarray.xc8_12_q) - v(vdd))
bstart201 xcore.xarray.xc9_12_q 0 i = 1m * v(start) * (v(xcore.xarray.xc9_12_q) - v(vdd))
bstart202 xcore.xarray.xc10_12_q 0 i = 1m * v(start) * (v(xcore.xarray.xc10_12_q) - v(vdd))
bstart203 xcore.xarray.xc11_12_q 0 i = 1m * v(start) * (v(xcore.xarray.xc11_12_q) - v(vdd))
bstart204 xcore.xarray.xc12_12_q 0 i = 1m * v(start) * (v(xcore.xarray.xc12_12_q) - v(vdd))
bstart205 xcore.xarray.xc13_12_q 0 i = 1m * v(start) * (v(xcore.xarray.xc13_12_q) - v(vdd))
bstart206 xcore.xarray.xc14_12_q 0 i = 1m * v(start) * (v(xcore.xarray.xc14_12_q) - v(vdd))
bstart207 xcore.xarray.xc15_12_q 0 i = 1m * v(start) * (v(xcore.xarray.xc15_12_q) - v(vdd))
bstart208 xcore.xarray.xc0_13_q 0 i = 1m * v(start) * (v(xcore.xarray.xc0_13_q) - v(vdd))
bstart209 xcore.xarray.xc1_13_q 0 i = 1m * v(start) * (v(xcore.xarray.xc1_13_q) - v(vdd))
bstart210 xcore.xarray.xc2_13_q 0 i = 1m * v(start) * (v(xcore.xarray.xc2_13_q) - v(vdd))
bstart211 xcore.xarray.xc3_13_q 0 i = 1m * v(start) * (v(xcore.xarray.xc3_13_q) - v(vdd))
bstart212 xcore.xarray.xc4_13_q 0 i = 1m * v(start) * (v(xcore.xarray.xc4_13_q) - v(vdd))
bstart213 xcore.xarray.xc5_13_q 0 i = 1m * v(start) * (v(xcore.xarray.xc5_13_q) - v(vdd))
bstart214 xcore.xarray.xc6_13_q 0 i = 1m * v(start) * (v(xcore.xarray.xc6_13_q) - v(vdd))
bstart215 xcore.xarray.xc7_13_q 0 i = 1m * v(start) * (v(xcore.xarray.xc7_13_q) - v(vdd))
bstart216 xcore.xarray.xc8_13_q 0 i = 1m * v(start) * (v(xcore.xarray.xc8_13_q) - v(vdd))
bstart217 xcore.xarray.xc9_13_q 0 i = 1m * v(start) * (v(xcore.xarray.xc9_13_q) - v(vdd))
bstart218 xcore.xarray.xc10_13_q 0 i = 1m * v(start) * (v(xcore.xarray.xc10_13_q) - v(vdd))
bstart219 xcore.xarray.xc11_13_q 0 i = 1m * v(start) * (v(xcore.xarray.xc11_13_q) - v(vdd))
bstart220 xcore.xarray.xc12_13_q 0 i = 1m * v(start) * (v(xcore.xarray.xc12_13_q) - v(vdd))
bstart221 xcore.xarray.xc13_13_q 0 i = 1m * v(start) * (v(xcore.xarray.xc13_13_q) - v(vdd))
bstart222 xcore.xarray.xc14_13_q 0 i = 1m * v(start) * (v(xcore.xarray.xc14_13_q) - v(vdd))
bstart223 xcore.xarray.xc15_13_q 0 i = 1m * v(start) * (v(xcore.xarray.xc15_13_q) - v(vdd))
bstart224 xcore.xarray.xc0_14_q 0 i = 1m * v(start) * (v(xcore.xarray.xc0_14_q) - v(vdd))
bstart225 xcore.xarray.xc1_14_q 0 i = 1m * v(start) * (v(xcore.xarray.xc1_14_q) - v(vdd))
bstart226 xcore.xarray.xc2_14_q 0 i = 1m * v(start) * (v(xcore.xarray.xc2_14_q) - v(vdd))
bstart227 xcore.xarray.xc3_14_q 0 i = 1m * v(start) * (v(xcore.xarray.xc3_14_q) - v(vdd))
bstart228 xcore.xarray.xc4_14_q 0 i = 1m * v(start) * (v(xcore.xarray.xc4_14_q) - v(vdd))
bstart229 xcore.xarray.xc5_14_q 0 i = 1m * v(start) * (v(xcore.xarray.xc5_14_q) - v(vdd))
bstart230 xcore.xarray.xc6_14_q 0 i = 1m * v(start) * (v(xcore.xarray.xc6_14_q) - v(vdd))
bstart231 xcore.xarray.xc7_14_q 0 i = 1m * v(start) * (v(xcore.xarray.xc7_14_q) - v(vdd))
bstart232 xcore.xarray.xc8_14_q 0 i = 1m * v(start) * (v(xcore.xarray.xc8_14_q) - v(vdd))
bstart233 xcore.xarray.xc9_14_q 0 i = 1m * v(start) * (v(xcore.xarray.xc9_14_q) - v(vdd))
bstart234 xcore.xarray.xc10_14_q 0 i = 1m * v(start) * (v(xcore.xarray.xc10_14_q) - v(vdd))
bstart235 xcore.xarray.xc11_14_q 0 i = 1m * v(start) * (v(xcore.xarray.xc11_14_q) - v(vdd))
bstart236 xcore.xarray.xc12_14_q 0 i = 1m * v(start) * (v(xcore.xarray.xc12_14_q) - v(vdd))
bstart237 xcore.xarray.xc13_14_q 0 i = 1m * v(start) * (v(xcore.xarray.xc13_14_q) - v(vdd))
bstart238 xcore.xarray.xc14_14_q 0 i = 1m * v(start) * (v(xcore.xarray.xc14_14_q) - v(vdd))
bstart239 xcore.xarray.xc15_14_q 0 i = 1m * v(start) * (v(xcore.xarray.xc15_14_q) - v(vdd))
bstart240 xcore.xarray.xc0_15_q 0 i = 1m * v(start) * (v(xcore.xarray.xc0_15_q) - v(vdd))
bstart241 xcore.xarray.xc1_15_q 0 i = 1m * v(start) * (v(xcore.xarray.xc1_15_q) - v(vdd))
bstart242 xcore.xarray.xc2_15_q 0 i = 1m * v(start) * (v(xcore.xarray.xc2_15_q) - v(vdd))
bstart243 xcore.xarray.xc3_15_q 0 i = 1m * v(start) * (v(xcore.xarray.xc3_15_q) - v(vdd))
bstart244 xcore.xarray.xc4_15_q 0 i = 1m * v(start) * (v(xcore.xarray.xc4_15_q) - v(vdd))
bstart245 xcore.xarray.xc5_15_q 0 i = 1m * v(start) * (v(xcore.xarray.xc5_15_q) - v(vdd))
bstart246 xcore.xarray.xc6_15_q 0 i = 1m * v(start) * (v(xcore.xarray.xc6_15_q) - v(vdd))
bstart247 xcore.xarray.xc7_15_q 0 i = 1m * v(start) * (v(xcore.xarray.xc7_15_q) - v(vdd))
bstart248 xcore.xarray.xc8_15_q 0 i = 1m * v(start) * (v(xcore.xarray.xc8_15_q) - v(vdd))
bstart249 xcore.xarray.xc9_15_q 0 i = 1m * v(start) * (v(xcore.xarray.xc9_15_q) - v(vdd))
bstart250 xcore.xarray.xc10_15_q 0 i = 1m * v(start) * (v(xcore.xarray.xc10_15_q) - v(vdd))
bstart251 xcore.xarray.xc11_15_q 0 i = 1m * v(start) * (v(xcore.xarray.xc11_15_q) - v(vdd))
bstart252 xcore.xarray.xc12_15_q 0 i = 1m * v(start) * (v(xcore.xarray.xc12_15_q) - v(vdd))
bstart253 xcore.xarray.xc13_15_q 0 i = 1m * v(start) * (v(xcore.xarray.xc13_15_q) - v(vdd))
bstart254 xcore.xarray.xc14_15_q 0 i = 1m * v(start) * (v(xcore.xarray.xc14_15_q) - v(vdd))
bstart255 xcore.xarray.xc15_15_q 0 i = 1m * v(start) * (v(xcore.xarray.xc15_15_q) - v(vdd))

* Gear, because the trapezoidal rule with large steps flipped weakly held half-selected cells
.options method=gear

.control
set num_threads=1
save v(vdd) v(vpc) v(xcore.vcsl0) v(xcore.csb0) v(xcore.wl5) v(we)
foreach c 0 4 8 12
  foreach r 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    save v(xcore.xarray.xc$r[0]_$c[0]_q) v(xcore.xarray.xc$r[0]_$c[0]_qb)
  end
end
tran 50p 300n 0 1n

* written cells, Q - QB against the value written, once each write has settled
let write1_margin_mv = 1e4
let write0_margin_mv = 1e4
foreach c 0 4 8 12
  meas tran q1 find v(xcore.xarray.xc5_$c[0]_q) at=195n
  meas tran qb1 find v(xcore.xarray.xc5_$c[0]_qb) at=195n
  meas tran q2 find v(xcore.xarray.xc5_$c[0]_q) at=295n
  meas tran qb2 find v(xcore.xarray.xc5_$c[0]_qb) at=295n
  let odd = $c / 4 - 2 * floor($c / 8)
  if odd = 0
    let m1 = 1000 * (q1 - qb1)
    let m0 = 1000 * (qb2 - q2)
  else
    let m0 = 1000 * (qb1 - q1)
    let m1 = 1000 * (q2 - qb2)
  end
  echo "column $c: write1 $&m1 mV, write0 $&m0 mV"
  if m1 < write1_margin_mv
    let write1_margin_mv = m1
  end
  if m0 < write0_margin_mv
    let write0_margin_mv = m0
  end
end

* the other cells: final state against the held value, and the largest swing of Q
let hold_margin_mv = 1e4
let disturb_mv = 0
foreach c 0 4 8 12
  let odd = $c / 4 - 2 * floor($c / 8)
  foreach r 0 1 2 3 4 6 7 8 9 10 11 12 13 14 15
    meas tran qe find v(xcore.xarray.xc$r[0]_$c[0]_q) at=295n
    meas tran qbe find v(xcore.xarray.xc$r[0]_$c[0]_qb) at=295n
    if odd = 0
      let m = 1000 * (qbe - qe)
      let d = 1000 * vecmax(v(xcore.xarray.xc$r[0]_$c[0]_q))
    else
      let m = 1000 * (qe - qbe)
      let d = 1000 * (v(vdd)[0] - vecmin(v(xcore.xarray.xc$r[0]_$c[0]_q)))
    end
    if m < hold_margin_mv
      let hold_margin_mv = m
    end
    if d > disturb_mv
      let disturb_mv = d
    end
  end
end

* assist pulse and select against each clock edge
let half = (v(vdd)[0] + v(vpc)[0]) / 2
let mid = v(vdd)[0] / 2
meas tran vcs_down when v(xcore.vcsl0)=$&half fall=1
meas tran vcs_up when v(xcore.vcsl0)=$&half rise=1
meas tran vcs_up2 when v(xcore.vcsl0)=$&half rise=2
meas tran csb_down when v(xcore.csb0)=$&mid fall=1
let assist_start_ns = 1e9 * vcs_down - 100
let assist_end_ns = 1e9 * vcs_up - 100
let select_open_ns = 1e9 * csb_down - 100

* Time from each flip of a written cell to the end of what completes it, worst cell: the assist
* pulse for a 1, and the word-line for a 0, whose QB rises only once the column supply is back
* at VDD. A cell that has not flipped by 100 ns after the clock counts as flipping 1 s late.
meas tran wl_down when v(xcore.wl5)=$&mid fall=1
meas tran wl_down2 when v(xcore.wl5)=$&mid fall=2
let window1 = (time gt 100n) * (time lt 200n)
let window2 = (time gt 200n) * (time lt 300n)
let write1_slack_ns = 1e4
let write0_slack_ns = 1e4
foreach c 0 4 8 12
  let odd = $c / 4 - 2 * floor($c / 8)
  let up = v(xcore.xarray.xc5_$c[0]_q) gt v(xcore.xarray.xc5_$c[0]_qb)
  if odd = 0
    let flip1 = vecmin(time + 1 - window1 * up)
    let flip0 = vecmin(time + 1 - window2 * (1 - up))
    let s1 = 1e9 * (vcs_up - flip1)
    let s0 = 1e9 * (wl_down2 - flip0)
  else
    let flip0 = vecmin(time + 1 - window1 * (1 - up))
    let flip1 = vecmin(time + 1 - window2 * up)
    let s0 = 1e9 * (wl_down - flip0)
    let s1 = 1e9 * (vcs_up2 - flip1)
  end
  if s1 < write1_slack_ns
    let write1_slack_ns = s1
  end
  if s0 < write0_slack_ns
    let write0_slack_ns = s0
  end
end

let write_margin_mv = write1_margin_mv
if write0_margin_mv < write_margin_mv
  let write_margin_mv = write0_margin_mv
end
echo "write1_margin_mv = $&write1_margin_mv"
echo "write0_margin_mv = $&write0_margin_mv"
echo "write_margin_mv = $&write_margin_mv"
echo "hold_margin_mv = $&hold_margin_mv"
echo "disturb_mv = $&disturb_mv"
echo "assist_start_ns = $&assist_start_ns"
echo "select_open_ns = $&select_open_ns"
echo "assist_end_ns = $&assist_end_ns"
echo "write1_slack_ns = $&write1_slack_ns"
echo "write0_slack_ns = $&write0_slack_ns"
.endc
.end
