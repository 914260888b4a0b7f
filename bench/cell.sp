* gr_cell margins, read current and leakage, one cell with its gate devices and the reference stack

* supplies and cell terminals
vdd vdd 0 {vdd}
vpc vpc 0 {vpc}
vcs vcs 0 {vdd}
vbl bl 0 {vpc}
vwl wl 0 {vdd}
vcsb csb 0 0
xcell bl wl csb vcs vdd 0 gr_cell

* state forcing, opened to 1 TOhm where the cell node must be free
rq xcell.q fq 1e12
vfq fq 0 0
rqb xcell.qb fqb 1e12
vfqb fqb 0 0

* reference stack with its line held at VPC
vdbl dbl 0 {vpc}
xref dbl vdd vdd 0 gr_ref

.control
set num_threads=1
op
set vdd_v = "$&v(vdd)"
set vpc_v = "$&v(vpc)"

* I2 threshold from VDD, then from the column supply at VPC (write assist)
alter vcsb dc = $vdd_v
alter rq = 1
dc vfq 0 1.5 0.001
meas dc vm when v(xcell.qb)=v(fq)
set vm = "$&vm"
alter vcs dc = $vpc_v
dc vfq 0 1.2 0.001
meas dc vma when v(xcell.qb)=v(fq)
set vma = "$&vma"

* read of a 0: QB high, access gate open, bit-line at VPC
alter rq = 1e12
alter rqb = 1
alter vcs dc = $vdd_v
alter vfqb dc = $vdd_v
alter vcsb dc = 0
op
set vread0 = "$&v(xcell.q)"
set iread = "$&i(vbl)"
set iref = "$&i(vdbl)"

* read of a 1
alter vfqb dc = 0
op
set vread1 = "$&v(xcell.q)"

* write of a 1 with the column supply at VPC, so QB of a stored 0 sits at VPC
alter vcs dc = $vpc_v
alter vfqb dc = $vpc_v
alter vbl dc = $vdd_v
op
set vwrite1 = "$&v(xcell.q)"

* write of a 0
alter vfqb dc = 0
alter vbl dc = 0
op
set vwrite0 = "$&v(xcell.q)"

* stored 0 in an unselected row of the column being written
alter vfqb dc = $vpc_v
alter vbl dc = $vpc_v
alter vcsb dc = $vdd_v
alter vwl dc = 0
op
set vhold = "$&v(xcell.q)"

* leakage, idle: both nodes pinned to the held state, access gate grounded
alter vcs dc = $vdd_v
alter rq = 1
alter vfq dc = 0
alter vfqb dc = $vdd_v
op
set lvdd0 = "$&i(vdd)"
set lvcs0 = "$&i(vcs)"
set lvpc0 = "$&i(vbl)"
alter vfq dc = $vdd_v
alter vfqb dc = 0
op
set lvdd1 = "$&i(vdd)"
set lvcs1 = "$&i(vcs)"
set lvpc1 = "$&i(vbl)"

* figures
let read_margin_mv = 1000 * ($vm - $vread0)
let read1_margin_mv = 1000 * ($vread1 - $vm)
let write_margin_mv = 1000 * ($vwrite1 - $vma)
let write0_margin_mv = 1000 * ($vma - $vwrite0)
let hold_margin_mv = 1000 * ($vma - $vhold)
let read_ua = -1e6 * $iread
let ref_ratio = $iref / $iread
let leak_vdd0_na = -1e9 * ($lvdd0 + $lvcs0)
let leak_vpc0_na = -1e9 * $lvpc0
let leak_vdd1_na = -1e9 * ($lvdd1 + $lvcs1)
let leak_vpc1_na = -1e9 * $lvpc1
let leak0 = leak_vdd0_na + leak_vpc0_na
let leak1 = leak_vdd1_na + leak_vpc1_na
let leak_na = leak0
if leak1 > leak0
  let leak_na = leak1
end
echo "threshold_v = $vm"
echo "threshold_assist_v = $vma"
echo "read_level_v = $vread0"
echo "write_level_v = $vwrite1"
echo "read_margin_mv = $&read_margin_mv"
echo "read1_margin_mv = $&read1_margin_mv"
echo "write_margin_mv = $&write_margin_mv"
echo "write0_margin_mv = $&write0_margin_mv"
echo "hold_margin_mv = $&hold_margin_mv"
echo "read_ua = $&read_ua"
echo "ref_ratio = $&ref_ratio"
echo "leak_vdd0_na = $&leak_vdd0_na"
echo "leak_vpc0_na = $&leak_vpc0_na"
echo "leak_vdd1_na = $&leak_vdd1_na"
echo "leak_vpc1_na = $&leak_vpc1_na"
echo "leak_na = $&leak_na"
.endc
.end
