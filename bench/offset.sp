Input offset of the gr_sense latch with its data-lines driven as in gr_core

* supplies
VDD vdd 0 {vdd}
VPC vpc 0 {vpc}

* controls through kit buffers, one sense every 20 ns
* The lines are released at 3 ns and sensed 2 ns later, about when the timer of
* gr_core fires after the access gates open at tt.
VDLPRE dlpre_in 0 PULSE({vdd} 0 3n 0.1n 0.1n 16.4n 20n)
VSAE sae_in 0 PULSE(0 {vdd} 5n 0.1n 0.1n 4.4n 20n)
VCA1 ca1_in 0 0
XDLPRE dlpre_in 0 0 vdd vdd dlpre sky130_fd_sc_hd__buf_2
XSAE sae_in 0 0 vdd vdd sae sky130_fd_sc_hd__buf_2
XCA1 ca1_in 0 0 vdd vdd ca1 sky130_fd_sc_hd__buf_2

* bit-line currents, switched on with the access
* Both lines carry 4 uA, so they fall from VPC to about 0.56 V by the sense,
* where the reference line of gr_core sits at tt. On top a differential current steps
* each sense from -0.6 uA to +0.6 uA. Ideal sources keep the mismatch of the
* cells out of the latch offset.
VON on 0 PULSE(0 1 3n 0.1n 0.1n 6.4n 20n)
VRAMP ramp 0 PWL(0 -1 2000n 1)
BIA bla 0 I = (4u + 0.6u * v(ramp)) * v(on)
BIB blb 0 I = (4u - 0.6u * v(ramp)) * v(on)
CBLA bla 0 19.4f $ bit-line with its cells, hold and switch (row bitline_cap, extracted)
CBLB blb 0 19.4f

* column switches on, data-lines with their wire and write drivers
XSNA bla vdd dla 0 sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
XSPA bla 0 dla vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
XSNB blb vdd dlb 0 sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
XSPB blb 0 dlb vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
CDLA dla 0 8f
CDLB dlb 0 8f
XWDRV dla dlb 0 ca1 0 vdd 0 gr_wdrv

XSENSE dla dlb dlpre sae ca1 q vdd vpc 0 gr_sense

* next stage
XLOAD 0 q 0 0 vdd vdd q_flop sky130_fd_sc_hd__dfxtp_1
CQ q 0 20f

.control
set num_threads=1
save v(sae) v(dla) v(dlb) v(q) v(xsense.tail)
tran 20p 2000n 0 0.5n
set wr_singlescale
set wr_vecnames
wrdata offset.txt v(sae) v(dla) v(dlb) v(q) v(xsense.tail)
.endc
.end
