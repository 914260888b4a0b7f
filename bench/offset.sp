Input offset of the gr_sense latch at the data-line level of a read in gr_core

* supplies
VDD vdd 0 {vdd}
VPC vpc 0 {vpc}

* controls through kit buffers, one read of column 0 every 20 ns
VDLPRE dlpre_in 0 PULSE({vdd} 0 3n 0.1n 0.1n 9.4n 20n)
VOPEN open_in 0 PULSE(0 {vdd} 3n 0.1n 0.1n 8.9n 20n)
XDLPRE dlpre_in 0 0 vdd vdd dlpre sky130_fd_sc_hd__buf_2
XCSE open_in 0 0 vdd vdd cse sky130_fd_sc_hd__buf_2
XRDEN open_in 0 0 vdd vdd rden sky130_fd_sc_hd__buf_2

* selects, reference enables and sense enable as in gr_core
* The column decoder opens the reference of half B and the timer fires SAE
* from the select, so the lines reach the sense where a read of gr_core
* leaves them, at every corner and temperature.
XCOLDEC 0 0 cse rden 0 csb0 vdd vdd vdd cs0 cs1 cs2 cs3 ws0 ws1 ws2 ws3 refa refb refab refbb vdd 0 gr_coldec
XTIMER csb0 vdd vdd vdd rden sae vdd 0 gr_timer
CSAE sae 0 16f $ SAE wire to four slices (gr_wires)

* select and reference tracks of the drawn array: extracted wire and the gates on them
* Tracks that stay at rest in a read of column 0 (CSB1 to CSB3, REFA, REFAB,
* the write selects) are left unloaded.
CCSB0 csb0 0 142f
XCSB0PG 0 csb0 0 vdd sky130_fd_pr__pfet_01v8_lvt w=26.88 l=0.35 ad=7.795 as=7.795 pd=54.34 ps=54.34 $ access pass gates of 64 cells
XCSB0NG 0 csb0 0 0 sky130_fd_pr__nfet_01v8 w=26.88 l=0.15 ad=7.795 as=7.795 pd=54.34 ps=54.34 $ access gate pull-downs of 64 cells
XCSB0H vpc csb0 vpc 0 sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.974 as=0.974 pd=7.3 ps=7.3 $ four column holds
XCSB0SW vpc csb0 vpc vdd sky130_fd_pr__pfet_01v8 w=2.56 l=0.15 ad=0.742 as=0.742 pd=5.7 ps=5.7 $ four column switches
CCS0 cs0 0 50.8f
XCS0SW vpc cs0 vpc 0 sky130_fd_pr__nfet_01v8 w=2.56 l=0.15 ad=0.742 as=0.742 pd=5.7 ps=5.7 $ four column switches
CREFB refb 0 58.6f
XREFBRC 0 refb 0 0 sky130_fd_pr__nfet_01v8_lvt w=2.52 l=0.5 ad=0.731 as=0.731 pd=5.62 ps=5.62 $ access gates of the three other reference cells
XREFBSW vpc refb vpc 0 sky130_fd_pr__nfet_01v8 w=1.28 l=0.15 ad=0.371 as=0.371 pd=3.14 ps=3.14 $ switches of the two other slices
CREFBB refbb 0 132.2f
XREFBBH vpc refbb vpc 0 sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94 $ holds of the two other slices
XREFBBSW vpc refbb vpc vdd sky130_fd_pr__pfet_01v8 w=1.28 l=0.15 ad=0.371 as=0.371 pd=3.14 ps=3.14 $ switches of the two other slices

* bit-line currents
* Both lines are dummy bit-lines as in half B of gr_core. Each is discharged
* by a copy of the current of one reference cell (gr_ref) whose drain follows
* their mean, so they fall as the reference line of gr_core does. On top, a
* differential part of up to 30 % of that current moves the input. The copies
* are ideal, so the mismatch of the replica moves both lines together and
* never enters the latch offset.
BMEAN mean 0 V = (v(bla) + v(blb)) / 2
VREPLICA mean replica 0
XREPLICA replica refb vdd 0 gr_ref
BIA bla 0 I = i(vreplica) * (1 + 0.3 * v(unbalance))
BIB blb 0 I = i(vreplica) * (1 - 0.3 * v(unbalance))

* input search
* Reads 0 and 1 take the largest input of one sign and reads 2 and 3 of the
* other, so the flip must lie inside the range. Read 4 starts from zero and
* every later read halves the step toward the flip, as a successive
* approximation. From 5 ns after each SAE fall, while the lines are
* precharged, the decision on Q charges the 1 F node SEARCH by the next step.
* Thirteen reads bring the last step to 1/256 of the largest input, under
* 1 mV at every corner.
VWINDOW window 0 PULSE(0 1 97n 0.1n 0.1n 1.8n 20n)
BSEARCH 0 search I = v(window) * (v(q) > 0.5 * v(vdd) ? 1 : -1) * pow(2, 3 - floor(time / 20n)) / 1.9n
CSEARCH search 0 1
RSEARCH search 0 1e15
BUNBALANCE unbalance 0 V = (time < 40n ? -1 : (time < 80n ? 1 : 0)) + v(search)

CBLA bla 0 16.4f $ bit-line with its cells, hold and switch (row bitline_cap, extracted), less the coupling below
CBLB blb 0 16.4f
CBLAR bla refbb 3f $ dummy line beside its hold track (extracted)
CBLBR blb refbb 3f
XHA bla refbb vpc 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as the dummy line hold
XHB blb refbb vpc 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as the dummy line hold

* reference switches, data-lines with their wire, idle switches and write drivers
XSNA bla refb dla 0 sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ as the dummy line switch
XSPA bla refbb dla vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ as the dummy line switch
XSNB blb refb dlb 0 sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ as the dummy line switch
XSPB blb refbb dlb vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ as the dummy line switch
XIDLENA vpc 0 dla 0 sky130_fd_pr__nfet_01v8 w=1.28 l=0.15 ad=0.371 as=0.371 pd=3.14 ps=3.14 $ the two column switches that stay off
XIDLEPA vpc vdd dla vdd sky130_fd_pr__pfet_01v8 w=1.28 l=0.15 ad=0.371 as=0.371 pd=3.14 ps=3.14 $ the two column switches that stay off
XIDLENB vpc 0 dlb 0 sky130_fd_pr__nfet_01v8 w=1.28 l=0.15 ad=0.371 as=0.371 pd=3.14 ps=3.14 $ the two column switches that stay off
XIDLEPB vpc vdd dlb vdd sky130_fd_pr__pfet_01v8 w=1.28 l=0.15 ad=0.371 as=0.371 pd=3.14 ps=3.14 $ the two column switches that stay off
* The data-lines of gr_core carry 19.7 and 17.3 fF of wire in the array
* (extracted), of which 4.4 fF lie between them and 1.3 fF between DLB and
* REFBB, and 8 fF each to the slice (gr_wires).
CDLA dla 0 23.3f
CDLB dlb 0 19.6f
CDLAB dla dlb 4.4f
CDLBR dlb refbb 1.3f
XWDRV dla dlb 0 0 0 vdd 0 gr_wdrv

XSENSE dla dlb dlpre sae 0 q vdd vpc 0 gr_sense

* the three other slices on SAE, lines held at VPC
XSENSE1 vpc vpc dlpre sae 0 q1 vdd vpc 0 gr_sense
XSENSE2 vpc vpc dlpre sae 0 q2 vdd vpc 0 gr_sense
XSENSE3 vpc vpc dlpre sae 0 q3 vdd vpc 0 gr_sense
CQ1 q1 0 20f
CQ2 q2 0 20f
CQ3 q3 0 20f

* next stage
XLOAD 0 q 0 0 vdd vdd q_flop sky130_fd_sc_hd__dfxtp_1
CQ q 0 20f

* The sense fires from the timer, not from a source edge, so the step is
* held to 50 ps for the whole run. With 0.5 ns steps the latch decided
* against a 130 mV input. A step guard over 4 to 13 ns of each read, with
* 0.5 ns steps elsewhere, moved the flip by 7 mV and saved no time.
.control
set num_threads=1
save v(sae) v(dla) v(dlb) v(q) v(xsense.tail)
tran 10p 260n 0 50p
set wr_singlescale
set wr_vecnames
wrdata offset.txt v(sae) v(dla) v(dlb) v(q) v(xsense.tail)
.endc
.end
