* gr_array bit-line 5 capacitance, column deselected and all word-lines low

* supplies
vdd vdd 0 {vdd}
vpc vpc 0 {vpc}

* word-lines low, columns deselected, reference paths off
vwl wl 0 0
vcsb csb 0 {vdd}
vcs cs 0 0
vref ref 0 0
vrefb refb 0 {vdd}

* Bit-line 5 has bit-lines on both sides, as the wire estimate of gr_core assumes.
* The imaginary part of the probe current gives its capacitance, whatever its hold conducts.
vbl5 bl5 0 dc {vpc} ac 1

xdut wl wl wl wl wl wl wl wl wl wl wl wl wl wl wl wl
+ bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15
+ dba0 dba1 dba2 dba3 dbb0 dbb1 dbb2 dbb3
+ csb csb csb csb cs cs cs cs vdd vdd vdd vdd vdd vdd vdd vdd
+ ref ref refb refb
+ vpc vpc vpc vpc vpc vpc vpc vpc
+ vdd vpc 0 gr_array

.control
set num_threads=1
ac lin 1 1e6 1e6
let cap_ff = -imag(i(vbl5)) / (2 * pi * 1e6) * 1e15
print cap_ff
.endc
.end
