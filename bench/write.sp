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
* Q alone is set, because every .ic node costs each iteration of the operating point a pass
* over the whole circuit. The cell's own inverter sets QB.
.ic v(xcore.xarray.xc0_0_q)=0
.ic v(xcore.xarray.xc1_0_q)=0
.ic v(xcore.xarray.xc2_0_q)=0
.ic v(xcore.xarray.xc3_0_q)=0
.ic v(xcore.xarray.xc4_0_q)=0
.ic v(xcore.xarray.xc5_0_q)=0
.ic v(xcore.xarray.xc6_0_q)=0
.ic v(xcore.xarray.xc7_0_q)=0
.ic v(xcore.xarray.xc8_0_q)=0
.ic v(xcore.xarray.xc9_0_q)=0
.ic v(xcore.xarray.xc10_0_q)=0
.ic v(xcore.xarray.xc11_0_q)=0
.ic v(xcore.xarray.xc12_0_q)=0
.ic v(xcore.xarray.xc13_0_q)=0
.ic v(xcore.xarray.xc14_0_q)=0
.ic v(xcore.xarray.xc15_0_q)=0
.ic v(xcore.xarray.xc0_1_q)=0
.ic v(xcore.xarray.xc1_1_q)=0
.ic v(xcore.xarray.xc2_1_q)=0
.ic v(xcore.xarray.xc3_1_q)=0
.ic v(xcore.xarray.xc4_1_q)=0
.ic v(xcore.xarray.xc5_1_q)=0
.ic v(xcore.xarray.xc6_1_q)=0
.ic v(xcore.xarray.xc7_1_q)=0
.ic v(xcore.xarray.xc8_1_q)=0
.ic v(xcore.xarray.xc9_1_q)=0
.ic v(xcore.xarray.xc10_1_q)=0
.ic v(xcore.xarray.xc11_1_q)=0
.ic v(xcore.xarray.xc12_1_q)=0
.ic v(xcore.xarray.xc13_1_q)=0
.ic v(xcore.xarray.xc14_1_q)=0
.ic v(xcore.xarray.xc15_1_q)=0
.ic v(xcore.xarray.xc0_2_q)=0
.ic v(xcore.xarray.xc1_2_q)=0
.ic v(xcore.xarray.xc2_2_q)=0
.ic v(xcore.xarray.xc3_2_q)=0
.ic v(xcore.xarray.xc4_2_q)=0
.ic v(xcore.xarray.xc5_2_q)=0
.ic v(xcore.xarray.xc6_2_q)=0
.ic v(xcore.xarray.xc7_2_q)=0
.ic v(xcore.xarray.xc8_2_q)=0
.ic v(xcore.xarray.xc9_2_q)=0
.ic v(xcore.xarray.xc10_2_q)=0
.ic v(xcore.xarray.xc11_2_q)=0
.ic v(xcore.xarray.xc12_2_q)=0
.ic v(xcore.xarray.xc13_2_q)=0
.ic v(xcore.xarray.xc14_2_q)=0
.ic v(xcore.xarray.xc15_2_q)=0
.ic v(xcore.xarray.xc0_3_q)=0
.ic v(xcore.xarray.xc1_3_q)=0
.ic v(xcore.xarray.xc2_3_q)=0
.ic v(xcore.xarray.xc3_3_q)=0
.ic v(xcore.xarray.xc4_3_q)=0
.ic v(xcore.xarray.xc5_3_q)=0
.ic v(xcore.xarray.xc6_3_q)=0
.ic v(xcore.xarray.xc7_3_q)=0
.ic v(xcore.xarray.xc8_3_q)=0
.ic v(xcore.xarray.xc9_3_q)=0
.ic v(xcore.xarray.xc10_3_q)=0
.ic v(xcore.xarray.xc11_3_q)=0
.ic v(xcore.xarray.xc12_3_q)=0
.ic v(xcore.xarray.xc13_3_q)=0
.ic v(xcore.xarray.xc14_3_q)=0
.ic v(xcore.xarray.xc15_3_q)=0
.ic v(xcore.xarray.xc0_4_q)={vdd}
.ic v(xcore.xarray.xc1_4_q)={vdd}
.ic v(xcore.xarray.xc2_4_q)={vdd}
.ic v(xcore.xarray.xc3_4_q)={vdd}
.ic v(xcore.xarray.xc4_4_q)={vdd}
.ic v(xcore.xarray.xc5_4_q)={vdd}
.ic v(xcore.xarray.xc6_4_q)={vdd}
.ic v(xcore.xarray.xc7_4_q)={vdd}
.ic v(xcore.xarray.xc8_4_q)={vdd}
.ic v(xcore.xarray.xc9_4_q)={vdd}
.ic v(xcore.xarray.xc10_4_q)={vdd}
.ic v(xcore.xarray.xc11_4_q)={vdd}
.ic v(xcore.xarray.xc12_4_q)={vdd}
.ic v(xcore.xarray.xc13_4_q)={vdd}
.ic v(xcore.xarray.xc14_4_q)={vdd}
.ic v(xcore.xarray.xc15_4_q)={vdd}
.ic v(xcore.xarray.xc0_5_q)={vdd}
.ic v(xcore.xarray.xc1_5_q)={vdd}
.ic v(xcore.xarray.xc2_5_q)={vdd}
.ic v(xcore.xarray.xc3_5_q)={vdd}
.ic v(xcore.xarray.xc4_5_q)={vdd}
.ic v(xcore.xarray.xc5_5_q)={vdd}
.ic v(xcore.xarray.xc6_5_q)={vdd}
.ic v(xcore.xarray.xc7_5_q)={vdd}
.ic v(xcore.xarray.xc8_5_q)={vdd}
.ic v(xcore.xarray.xc9_5_q)={vdd}
.ic v(xcore.xarray.xc10_5_q)={vdd}
.ic v(xcore.xarray.xc11_5_q)={vdd}
.ic v(xcore.xarray.xc12_5_q)={vdd}
.ic v(xcore.xarray.xc13_5_q)={vdd}
.ic v(xcore.xarray.xc14_5_q)={vdd}
.ic v(xcore.xarray.xc15_5_q)={vdd}
.ic v(xcore.xarray.xc0_6_q)={vdd}
.ic v(xcore.xarray.xc1_6_q)={vdd}
.ic v(xcore.xarray.xc2_6_q)={vdd}
.ic v(xcore.xarray.xc3_6_q)={vdd}
.ic v(xcore.xarray.xc4_6_q)={vdd}
.ic v(xcore.xarray.xc5_6_q)={vdd}
.ic v(xcore.xarray.xc6_6_q)={vdd}
.ic v(xcore.xarray.xc7_6_q)={vdd}
.ic v(xcore.xarray.xc8_6_q)={vdd}
.ic v(xcore.xarray.xc9_6_q)={vdd}
.ic v(xcore.xarray.xc10_6_q)={vdd}
.ic v(xcore.xarray.xc11_6_q)={vdd}
.ic v(xcore.xarray.xc12_6_q)={vdd}
.ic v(xcore.xarray.xc13_6_q)={vdd}
.ic v(xcore.xarray.xc14_6_q)={vdd}
.ic v(xcore.xarray.xc15_6_q)={vdd}
.ic v(xcore.xarray.xc0_7_q)={vdd}
.ic v(xcore.xarray.xc1_7_q)={vdd}
.ic v(xcore.xarray.xc2_7_q)={vdd}
.ic v(xcore.xarray.xc3_7_q)={vdd}
.ic v(xcore.xarray.xc4_7_q)={vdd}
.ic v(xcore.xarray.xc5_7_q)={vdd}
.ic v(xcore.xarray.xc6_7_q)={vdd}
.ic v(xcore.xarray.xc7_7_q)={vdd}
.ic v(xcore.xarray.xc8_7_q)={vdd}
.ic v(xcore.xarray.xc9_7_q)={vdd}
.ic v(xcore.xarray.xc10_7_q)={vdd}
.ic v(xcore.xarray.xc11_7_q)={vdd}
.ic v(xcore.xarray.xc12_7_q)={vdd}
.ic v(xcore.xarray.xc13_7_q)={vdd}
.ic v(xcore.xarray.xc14_7_q)={vdd}
.ic v(xcore.xarray.xc15_7_q)={vdd}
.ic v(xcore.xarray.xc0_8_q)=0
.ic v(xcore.xarray.xc1_8_q)=0
.ic v(xcore.xarray.xc2_8_q)=0
.ic v(xcore.xarray.xc3_8_q)=0
.ic v(xcore.xarray.xc4_8_q)=0
.ic v(xcore.xarray.xc5_8_q)=0
.ic v(xcore.xarray.xc6_8_q)=0
.ic v(xcore.xarray.xc7_8_q)=0
.ic v(xcore.xarray.xc8_8_q)=0
.ic v(xcore.xarray.xc9_8_q)=0
.ic v(xcore.xarray.xc10_8_q)=0
.ic v(xcore.xarray.xc11_8_q)=0
.ic v(xcore.xarray.xc12_8_q)=0
.ic v(xcore.xarray.xc13_8_q)=0
.ic v(xcore.xarray.xc14_8_q)=0
.ic v(xcore.xarray.xc15_8_q)=0
.ic v(xcore.xarray.xc0_9_q)=0
.ic v(xcore.xarray.xc1_9_q)=0
.ic v(xcore.xarray.xc2_9_q)=0
.ic v(xcore.xarray.xc3_9_q)=0
.ic v(xcore.xarray.xc4_9_q)=0
.ic v(xcore.xarray.xc5_9_q)=0
.ic v(xcore.xarray.xc6_9_q)=0
.ic v(xcore.xarray.xc7_9_q)=0
.ic v(xcore.xarray.xc8_9_q)=0
.ic v(xcore.xarray.xc9_9_q)=0
.ic v(xcore.xarray.xc10_9_q)=0
.ic v(xcore.xarray.xc11_9_q)=0
.ic v(xcore.xarray.xc12_9_q)=0
.ic v(xcore.xarray.xc13_9_q)=0
.ic v(xcore.xarray.xc14_9_q)=0
.ic v(xcore.xarray.xc15_9_q)=0
.ic v(xcore.xarray.xc0_10_q)=0
.ic v(xcore.xarray.xc1_10_q)=0
.ic v(xcore.xarray.xc2_10_q)=0
.ic v(xcore.xarray.xc3_10_q)=0
.ic v(xcore.xarray.xc4_10_q)=0
.ic v(xcore.xarray.xc5_10_q)=0
.ic v(xcore.xarray.xc6_10_q)=0
.ic v(xcore.xarray.xc7_10_q)=0
.ic v(xcore.xarray.xc8_10_q)=0
.ic v(xcore.xarray.xc9_10_q)=0
.ic v(xcore.xarray.xc10_10_q)=0
.ic v(xcore.xarray.xc11_10_q)=0
.ic v(xcore.xarray.xc12_10_q)=0
.ic v(xcore.xarray.xc13_10_q)=0
.ic v(xcore.xarray.xc14_10_q)=0
.ic v(xcore.xarray.xc15_10_q)=0
.ic v(xcore.xarray.xc0_11_q)=0
.ic v(xcore.xarray.xc1_11_q)=0
.ic v(xcore.xarray.xc2_11_q)=0
.ic v(xcore.xarray.xc3_11_q)=0
.ic v(xcore.xarray.xc4_11_q)=0
.ic v(xcore.xarray.xc5_11_q)=0
.ic v(xcore.xarray.xc6_11_q)=0
.ic v(xcore.xarray.xc7_11_q)=0
.ic v(xcore.xarray.xc8_11_q)=0
.ic v(xcore.xarray.xc9_11_q)=0
.ic v(xcore.xarray.xc10_11_q)=0
.ic v(xcore.xarray.xc11_11_q)=0
.ic v(xcore.xarray.xc12_11_q)=0
.ic v(xcore.xarray.xc13_11_q)=0
.ic v(xcore.xarray.xc14_11_q)=0
.ic v(xcore.xarray.xc15_11_q)=0
.ic v(xcore.xarray.xc0_12_q)={vdd}
.ic v(xcore.xarray.xc1_12_q)={vdd}
.ic v(xcore.xarray.xc2_12_q)={vdd}
.ic v(xcore.xarray.xc3_12_q)={vdd}
.ic v(xcore.xarray.xc4_12_q)={vdd}
.ic v(xcore.xarray.xc5_12_q)={vdd}
.ic v(xcore.xarray.xc6_12_q)={vdd}
.ic v(xcore.xarray.xc7_12_q)={vdd}
.ic v(xcore.xarray.xc8_12_q)={vdd}
.ic v(xcore.xarray.xc9_12_q)={vdd}
.ic v(xcore.xarray.xc10_12_q)={vdd}
.ic v(xcore.xarray.xc11_12_q)={vdd}
.ic v(xcore.xarray.xc12_12_q)={vdd}
.ic v(xcore.xarray.xc13_12_q)={vdd}
.ic v(xcore.xarray.xc14_12_q)={vdd}
.ic v(xcore.xarray.xc15_12_q)={vdd}
.ic v(xcore.xarray.xc0_13_q)={vdd}
.ic v(xcore.xarray.xc1_13_q)={vdd}
.ic v(xcore.xarray.xc2_13_q)={vdd}
.ic v(xcore.xarray.xc3_13_q)={vdd}
.ic v(xcore.xarray.xc4_13_q)={vdd}
.ic v(xcore.xarray.xc5_13_q)={vdd}
.ic v(xcore.xarray.xc6_13_q)={vdd}
.ic v(xcore.xarray.xc7_13_q)={vdd}
.ic v(xcore.xarray.xc8_13_q)={vdd}
.ic v(xcore.xarray.xc9_13_q)={vdd}
.ic v(xcore.xarray.xc10_13_q)={vdd}
.ic v(xcore.xarray.xc11_13_q)={vdd}
.ic v(xcore.xarray.xc12_13_q)={vdd}
.ic v(xcore.xarray.xc13_13_q)={vdd}
.ic v(xcore.xarray.xc14_13_q)={vdd}
.ic v(xcore.xarray.xc15_13_q)={vdd}
.ic v(xcore.xarray.xc0_14_q)={vdd}
.ic v(xcore.xarray.xc1_14_q)={vdd}
.ic v(xcore.xarray.xc2_14_q)={vdd}
.ic v(xcore.xarray.xc3_14_q)={vdd}
.ic v(xcore.xarray.xc4_14_q)={vdd}
.ic v(xcore.xarray.xc5_14_q)={vdd}
.ic v(xcore.xarray.xc6_14_q)={vdd}
.ic v(xcore.xarray.xc7_14_q)={vdd}
.ic v(xcore.xarray.xc8_14_q)={vdd}
.ic v(xcore.xarray.xc9_14_q)={vdd}
.ic v(xcore.xarray.xc10_14_q)={vdd}
.ic v(xcore.xarray.xc11_14_q)={vdd}
.ic v(xcore.xarray.xc12_14_q)={vdd}
.ic v(xcore.xarray.xc13_14_q)={vdd}
.ic v(xcore.xarray.xc14_14_q)={vdd}
.ic v(xcore.xarray.xc15_14_q)={vdd}
.ic v(xcore.xarray.xc0_15_q)={vdd}
.ic v(xcore.xarray.xc1_15_q)={vdd}
.ic v(xcore.xarray.xc2_15_q)={vdd}
.ic v(xcore.xarray.xc3_15_q)={vdd}
.ic v(xcore.xarray.xc4_15_q)={vdd}
.ic v(xcore.xarray.xc5_15_q)={vdd}
.ic v(xcore.xarray.xc6_15_q)={vdd}
.ic v(xcore.xarray.xc7_15_q)={vdd}
.ic v(xcore.xarray.xc8_15_q)={vdd}
.ic v(xcore.xarray.xc9_15_q)={vdd}
.ic v(xcore.xarray.xc10_15_q)={vdd}
.ic v(xcore.xarray.xc11_15_q)={vdd}
.ic v(xcore.xarray.xc12_15_q)={vdd}
.ic v(xcore.xarray.xc13_15_q)={vdd}
.ic v(xcore.xarray.xc14_15_q)={vdd}
.ic v(xcore.xarray.xc15_15_q)={vdd}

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
