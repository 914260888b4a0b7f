* gr_cell write in transient: column 0 of the four slices with its drivers, switches and assist
.include bench/pins.inc

* supplies through 10 ohm, VPC with the core's own decoupling
vdd vdd_src 0 {vdd}
rvdd vdd_src vdd 10
vpc vpc_src 0 {vpc}
rvpc vpc_src vpc 10
xdecvpc vpc 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30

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

* periphery
xrowdec ra0 ra1 ra2 ra3 wle wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14
+ wl15 vdd 0 gr_rowdec
xcoldec ca0 ca1 cse rden we csb0 csb1 csb2 csb3 cs0 cs1 cs2 cs3 ws0 ws1 ws2 ws3 refa refb refab refbb vdd
+ 0 gr_coldec
xassist ws0 ws1 ws2 ws3 we vcs0 vcs1 vcs2 vcs3 vdd vpc 0 gr_wassist
xsense0 dla0 dlb0 dlpre 0 ca1 q0 vdd vpc 0 gr_sense
xsense1 dla1 dlb1 dlpre 0 ca1 q1 vdd vpc 0 gr_sense
xsense2 dla2 dlb2 dlpre 0 ca1 q2 vdd vpc 0 gr_sense
xsense3 dla3 dlb3 dlpre 0 ca1 q3 vdd vpc 0 gr_sense
xwdrv0 dla0 dlb0 we ca1 dw0 vdd 0 gr_wdrv
xwdrv1 dla1 dlb1 we ca1 dw1 vdd 0 gr_wdrv
xwdrv2 dla2 dlb2 we ca1 dw2 vdd 0 gr_wdrv
xwdrv3 dla3 dlb3 we ca1 dw3 vdd 0 gr_wdrv

* the four slices
xs0 bl0 bl1 bl2 bl3 dla0 dlb0 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ csb0 csb1 csb2 csb3 cs0 cs1 cs2 cs3 vcs0 refa refb refab refbb vdd vpc 0 write_slice
xs1 bl4 bl5 bl6 bl7 dla1 dlb1 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ csb0 csb1 csb2 csb3 cs0 cs1 cs2 cs3 vcs0 refa refb refab refbb vdd vpc 0 write_slice
xs2 bl8 bl9 bl10 bl11 dla2 dlb2 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ csb0 csb1 csb2 csb3 cs0 cs1 cs2 cs3 vcs0 refa refb refab refbb vdd vpc 0 write_slice
xs3 bl12 bl13 bl14 bl15 dla3 dlb3 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ csb0 csb1 csb2 csb3 cs0 cs1 cs2 cs3 vcs0 refa refb refab refbb vdd vpc 0 write_slice
ck3 bl3 bl4 2.5f
ck7 bl7 bl8 2.5f
ck11 bl11 bl12 2.5f

* wire loads as in gr_wires, plus the cells of columns 1 to 3 that this bench leaves out
* A cell loads its word-line with about 0.3 fF of pass-device junction and its select with
* about 1.8 fF of gate (0.42/0.35 and 0.42/0.15 at 8.8 fF/um2).
cwl0 wl0 0 11.6f
cwl1 wl1 0 11.6f
cwl2 wl2 0 11.6f
cwl3 wl3 0 11.6f
cwl4 wl4 0 11.6f
cwl5 wl5 0 11.6f
cwl6 wl6 0 11.6f
cwl7 wl7 0 11.6f
cwl8 wl8 0 11.6f
cwl9 wl9 0 11.6f
cwl10 wl10 0 11.6f
cwl11 wl11 0 11.6f
cwl12 wl12 0 11.6f
cwl13 wl13 0 11.6f
cwl14 wl14 0 11.6f
cwl15 wl15 0 11.6f
ccsb0 csb0 0 45f
ccsb1 csb1 0 160f
ccsb2 csb2 0 160f
ccsb3 csb3 0 160f
ccs0 cs0 0 12f
ccs1 cs1 0 12f
ccs2 cs2 0 12f
ccs3 cs3 0 12f
cvcs0 vcs0 0 45f
cvcs1 vcs1 0 45f
cvcs2 vcs2 0 45f
cvcs3 vcs3 0 45f
crefa refa 0 12f
crefb refb 0 12f

* each output loads a flop input and 20 fF
xload0 q0 vpin 0 gr_qload
xload1 q1 vpin 0 gr_qload
xload2 q2 vpin 0 gr_qload
xload3 q3 vpin 0 gr_qload

* one slice: column 0 with its 16 cells, the switches and holds of columns 1 to 3, and both dummy lines
.subckt write_slice BL0 BL1 BL2 BL3 DLA DLB WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12
+ WL13 WL14 WL15 CSB0 CSB1 CSB2 CSB3 CS0 CS1 CS2 CS3 VCS0 REFA REFB REFAB REFBB VDD VPC VSS
xc0 BL0 WL0 CSB0 VCS0 VDD VSS gr_cell
xc1 BL0 WL1 CSB0 VCS0 VDD VSS gr_cell
xc2 BL0 WL2 CSB0 VCS0 VDD VSS gr_cell
xc3 BL0 WL3 CSB0 VCS0 VDD VSS gr_cell
xc4 BL0 WL4 CSB0 VCS0 VDD VSS gr_cell
xc5 BL0 WL5 CSB0 VCS0 VDD VSS gr_cell
xc6 BL0 WL6 CSB0 VCS0 VDD VSS gr_cell
xc7 BL0 WL7 CSB0 VCS0 VDD VSS gr_cell
xc8 BL0 WL8 CSB0 VCS0 VDD VSS gr_cell
xc9 BL0 WL9 CSB0 VCS0 VDD VSS gr_cell
xc10 BL0 WL10 CSB0 VCS0 VDD VSS gr_cell
xc11 BL0 WL11 CSB0 VCS0 VDD VSS gr_cell
xc12 BL0 WL12 CSB0 VCS0 VDD VSS gr_cell
xc13 BL0 WL13 CSB0 VCS0 VDD VSS gr_cell
xc14 BL0 WL14 CSB0 VCS0 VDD VSS gr_cell
xc15 BL0 WL15 CSB0 VCS0 VDD VSS gr_cell

* holds and switches as in gr_array
xh0 BL0 CSB0 VPC VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xsn0 BL0 CS0 DLA VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
xsp0 BL0 CSB0 DLA VDD sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
xh1 BL1 CSB1 VPC VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xsn1 BL1 CS1 DLA VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
xsp1 BL1 CSB1 DLA VDD sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
xh2 BL2 CSB2 VPC VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xsn2 BL2 CS2 DLB VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
xsp2 BL2 CSB2 DLB VDD sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
xh3 BL3 CSB3 VPC VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xsn3 BL3 CS3 DLB VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
xsp3 BL3 CSB3 DLB VDD sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86

* dummy lines with their reference cells; the idle access loads are lumped with the wire
xra DBA REFA VDD VSS gr_ref
xdha DBA REFAB VPC VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xdsna DBA REFA DLA VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
xdspa DBA REFAB DLA VDD sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
xrb DBB REFB VDD VSS gr_ref
xdhb DBB REFBB VPC VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xdsnb DBB REFB DLB VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
xdspb DBB REFBB DLB VDD sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86

* wires: bit-lines and dummy lines 10 fF, data-lines 8 fF, neighbours 2.5 fF
* Columns 1 to 3 and the dummy lines carry a further 3 fF for the drains of their idle access devices.
cbl0 BL0 VSS 10f
cbl1 BL1 VSS 13f
cbl2 BL2 VSS 13f
cbl3 BL3 VSS 13f
cdba DBA VSS 13f
cdbb DBB VSS 13f
cdla DLA VSS 8f
cdlb DLB VSS 8f
ck01 BL0 BL1 2.5f
ck12 BL1 BL2 2.5f
ck23 BL2 BL3 2.5f
.ends write_slice

* Slices 0 and 2 start with every cell at 0 and write a 1 into row 5, slices 1 and 3 the reverse,
* so the other 15 cells hold the opposite of the value written. The second write reverses row 5.
.ic v(xs0.xc0.q)=0 v(xs0.xc0.qb)={vdd}
.ic v(xs0.xc1.q)=0 v(xs0.xc1.qb)={vdd}
.ic v(xs0.xc2.q)=0 v(xs0.xc2.qb)={vdd}
.ic v(xs0.xc3.q)=0 v(xs0.xc3.qb)={vdd}
.ic v(xs0.xc4.q)=0 v(xs0.xc4.qb)={vdd}
.ic v(xs0.xc5.q)=0 v(xs0.xc5.qb)={vdd}
.ic v(xs0.xc6.q)=0 v(xs0.xc6.qb)={vdd}
.ic v(xs0.xc7.q)=0 v(xs0.xc7.qb)={vdd}
.ic v(xs0.xc8.q)=0 v(xs0.xc8.qb)={vdd}
.ic v(xs0.xc9.q)=0 v(xs0.xc9.qb)={vdd}
.ic v(xs0.xc10.q)=0 v(xs0.xc10.qb)={vdd}
.ic v(xs0.xc11.q)=0 v(xs0.xc11.qb)={vdd}
.ic v(xs0.xc12.q)=0 v(xs0.xc12.qb)={vdd}
.ic v(xs0.xc13.q)=0 v(xs0.xc13.qb)={vdd}
.ic v(xs0.xc14.q)=0 v(xs0.xc14.qb)={vdd}
.ic v(xs0.xc15.q)=0 v(xs0.xc15.qb)={vdd}
.ic v(xs1.xc0.q)={vdd} v(xs1.xc0.qb)=0
.ic v(xs1.xc1.q)={vdd} v(xs1.xc1.qb)=0
.ic v(xs1.xc2.q)={vdd} v(xs1.xc2.qb)=0
.ic v(xs1.xc3.q)={vdd} v(xs1.xc3.qb)=0
.ic v(xs1.xc4.q)={vdd} v(xs1.xc4.qb)=0
.ic v(xs1.xc5.q)={vdd} v(xs1.xc5.qb)=0
.ic v(xs1.xc6.q)={vdd} v(xs1.xc6.qb)=0
.ic v(xs1.xc7.q)={vdd} v(xs1.xc7.qb)=0
.ic v(xs1.xc8.q)={vdd} v(xs1.xc8.qb)=0
.ic v(xs1.xc9.q)={vdd} v(xs1.xc9.qb)=0
.ic v(xs1.xc10.q)={vdd} v(xs1.xc10.qb)=0
.ic v(xs1.xc11.q)={vdd} v(xs1.xc11.qb)=0
.ic v(xs1.xc12.q)={vdd} v(xs1.xc12.qb)=0
.ic v(xs1.xc13.q)={vdd} v(xs1.xc13.qb)=0
.ic v(xs1.xc14.q)={vdd} v(xs1.xc14.qb)=0
.ic v(xs1.xc15.q)={vdd} v(xs1.xc15.qb)=0
.ic v(xs2.xc0.q)=0 v(xs2.xc0.qb)={vdd}
.ic v(xs2.xc1.q)=0 v(xs2.xc1.qb)={vdd}
.ic v(xs2.xc2.q)=0 v(xs2.xc2.qb)={vdd}
.ic v(xs2.xc3.q)=0 v(xs2.xc3.qb)={vdd}
.ic v(xs2.xc4.q)=0 v(xs2.xc4.qb)={vdd}
.ic v(xs2.xc5.q)=0 v(xs2.xc5.qb)={vdd}
.ic v(xs2.xc6.q)=0 v(xs2.xc6.qb)={vdd}
.ic v(xs2.xc7.q)=0 v(xs2.xc7.qb)={vdd}
.ic v(xs2.xc8.q)=0 v(xs2.xc8.qb)={vdd}
.ic v(xs2.xc9.q)=0 v(xs2.xc9.qb)={vdd}
.ic v(xs2.xc10.q)=0 v(xs2.xc10.qb)={vdd}
.ic v(xs2.xc11.q)=0 v(xs2.xc11.qb)={vdd}
.ic v(xs2.xc12.q)=0 v(xs2.xc12.qb)={vdd}
.ic v(xs2.xc13.q)=0 v(xs2.xc13.qb)={vdd}
.ic v(xs2.xc14.q)=0 v(xs2.xc14.qb)={vdd}
.ic v(xs2.xc15.q)=0 v(xs2.xc15.qb)={vdd}
.ic v(xs3.xc0.q)={vdd} v(xs3.xc0.qb)=0
.ic v(xs3.xc1.q)={vdd} v(xs3.xc1.qb)=0
.ic v(xs3.xc2.q)={vdd} v(xs3.xc2.qb)=0
.ic v(xs3.xc3.q)={vdd} v(xs3.xc3.qb)=0
.ic v(xs3.xc4.q)={vdd} v(xs3.xc4.qb)=0
.ic v(xs3.xc5.q)={vdd} v(xs3.xc5.qb)=0
.ic v(xs3.xc6.q)={vdd} v(xs3.xc6.qb)=0
.ic v(xs3.xc7.q)={vdd} v(xs3.xc7.qb)=0
.ic v(xs3.xc8.q)={vdd} v(xs3.xc8.qb)=0
.ic v(xs3.xc9.q)={vdd} v(xs3.xc9.qb)=0
.ic v(xs3.xc10.q)={vdd} v(xs3.xc10.qb)=0
.ic v(xs3.xc11.q)={vdd} v(xs3.xc11.qb)=0
.ic v(xs3.xc12.q)={vdd} v(xs3.xc12.qb)=0
.ic v(xs3.xc13.q)={vdd} v(xs3.xc13.qb)=0
.ic v(xs3.xc14.q)={vdd} v(xs3.xc14.qb)=0
.ic v(xs3.xc15.q)={vdd} v(xs3.xc15.qb)=0
.control
set num_threads=1
save v(vdd) v(vcs0) v(bl0) v(bl4) v(dla0) v(wl5) v(csb0) v(cs0) v(we)
foreach s 0 1 2 3
  foreach r 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    save v(xs$s[0].xc$r[0].q) v(xs$s[0].xc$r[0].qb)
  end
end
tran 50p 300n 0 1n

* written cells, Q - QB against the value written, once each write has settled
let write1_margin_mv = 1e4
let write0_margin_mv = 1e4
foreach s 0 1 2 3
  meas tran q1 find v(xs$s[0].xc5.q) at=195n
  meas tran qb1 find v(xs$s[0].xc5.qb) at=195n
  meas tran q2 find v(xs$s[0].xc5.q) at=295n
  meas tran qb2 find v(xs$s[0].xc5.qb) at=295n
  let odd = $s - 2 * floor($s / 2)
  if odd = 0
    let m1 = 1000 * (q1 - qb1)
    let m0 = 1000 * (qb2 - q2)
  else
    let m0 = 1000 * (qb1 - q1)
    let m1 = 1000 * (q2 - qb2)
  end
  echo "slice$s: write1 $&m1 mV, write0 $&m0 mV"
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
foreach s 0 1 2 3
  let odd = $s - 2 * floor($s / 2)
  foreach r 0 1 2 3 4 6 7 8 9 10 11 12 13 14 15
    meas tran qe find v(xs$s[0].xc$r[0].q) at=295n
    meas tran qbe find v(xs$s[0].xc$r[0].qb) at=295n
    if odd = 0
      let m = 1000 * (qbe - qe)
      let d = 1000 * vecmax(v(xs$s[0].xc$r[0].q))
    else
      let m = 1000 * (qe - qbe)
      let d = 1000 * (v(vdd)[0] - vecmin(v(xs$s[0].xc$r[0].q)))
    end
    if m < hold_margin_mv
      let hold_margin_mv = m
    end
    if d > disturb_mv
      let disturb_mv = d
    end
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
.endc
.end
