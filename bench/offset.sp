Input offset of the gr_sense latch from a slow differential ramp

* supplies
VDD vdd 0 {vdd}
VPC vpc 0 {vpc}

* controls through kit buffers
VDLPRE dlpre_in 0 PWL(0 {vdd} 5n {vdd} 5.1n 0)
* SAE stays high 7.8 ns of each 10 ns, since a decision 1 mV from the flip takes several ns at ss
VSAE sae_in 0 PULSE(0 {vdd} 12n 0.1n 0.1n 7.8n 10n)
VCA1 ca1_in 0 0
XDLPRE dlpre_in 0 0 vdd vdd dlpre sky130_fd_sc_hd__buf_2
XSAE sae_in 0 0 vdd vdd sae sky130_fd_sc_hd__buf_2
XCA1 ca1_in 0 0 vdd vdd ca1 sky130_fd_sc_hd__buf_2

* differential ramp about VPC, 1 mV a sense cycle from -50 mV to +50 mV
VDLA dla_in 0 PWL(0 {vpc-0.025} 12n {vpc-0.025} 1012n {vpc+0.025})
VDLB dlb_in 0 PWL(0 {vpc+0.025} 12n {vpc+0.025} 1012n {vpc-0.025})
RDLA dla_in dla 1k
RDLB dlb_in dlb 1k
CDLA dla 0 45f
CDLB dlb 0 45f

XSENSE dla dlb dlpre sae ca1 q vdd vpc 0 gr_sense

* next stage
XLOAD 0 q 0 0 vdd vdd q_flop sky130_fd_sc_hd__dfxtp_1
CQ q 0 20f

.control
set num_threads=1
tran 20p 1012n
set wr_singlescale
set wr_vecnames
wrdata offset.txt v(sae) v(dla) v(dlb) v(q)
.endc
.end
