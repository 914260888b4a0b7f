* gr_cell margins, read current and leakage: I2 thresholds with the input forced, every level from free cells in transient

vdd vdd 0 {vdd}
vpc vpc 0 {vpc}

* I2 transfer, Q forced through 1 ohm
vcs vcs 0 {vdd}
vbl bl 0 {vpc}
vcsb csb 0 {vdd}
xcell bl 0 csb vcs vdd 0 gr_cell
rq xcell.q fq 1
vfq fq 0 0

* reference stack with its line held at VPC
vdbl dbl 0 {vpc}
xref dbl vdd vdd 0 gr_ref

* free cells, each on its own sources
* The access gate opens at 5 ns. Writes are judged in the write bench, where the select,
* word-line, bit-line and column supply move as the macro moves them.
vopen open 0 pwl(0 {vdd} 5n {vdd} 5.2n 0)

* read of a 0 and of a 1 from a bit-line held at VPC
vblr0 blr0 0 {vpc}
xread0 blr0 vdd open vdd vdd 0 gr_cell
vblr1 blr1 0 {vpc}
xread1 blr1 vdd open vdd vdd 0 gr_cell

* idle cells holding 0 and 1, for leakage
vddl0 vddl0 0 {vdd}
vcsl0 vcsl0 0 {vdd}
vbll0 bll0 0 {vpc}
xleak0 bll0 0 vdd vcsl0 vddl0 0 gr_cell
vddl1 vddl1 0 {vdd}
vcsl1 vcsl1 0 {vdd}
vbll1 bll1 0 {vpc}
xleak1 bll1 0 vdd vcsl1 vddl1 0 gr_cell

.ic v(xread0.q)=0 v(xread0.qb)={vdd} v(xread1.q)={vdd} v(xread1.qb)=0
.ic v(xleak0.q)=0 v(xleak0.qb)={vdd} v(xleak1.q)={vdd} v(xleak1.qb)=0

.control
set num_threads=1

* reference current and the supply values
op
set vpc_v = "$&v(vpc)"
set iref = "$&i(vdbl)"

* I2 threshold from VDD, then from the column supply at VPC
dc vfq 0 1.5 0.001
meas dc vm when v(xcell.qb)=v(fq)
set vm = "$&vm"
alter vcs dc = $vpc_v
dc vfq 0 1.2 0.001
meas dc vma when v(xcell.qb)=v(fq)
set vma = "$&vma"

* free cells
save v(xread0.q) v(xread1.q) i(vblr0)
+ i(vddl0) i(vcsl0) i(vbll0) i(vddl1) i(vcsl1) i(vbll1)
tran 20p 200n 0 1n
meas tran vread0 max v(xread0.q) from=5n to=60n
meas tran vread1 min v(xread1.q) from=5n to=60n
meas tran iread avg i(vblr0) from=40n to=60n
meas tran lvdd0 avg i(vddl0) from=150n to=200n
meas tran lvcs0 avg i(vcsl0) from=150n to=200n
meas tran lvpc0 avg i(vbll0) from=150n to=200n
meas tran lvdd1 avg i(vddl1) from=150n to=200n
meas tran lvcs1 avg i(vcsl1) from=150n to=200n
meas tran lvpc1 avg i(vbll1) from=150n to=200n

* figures
let read_margin_mv = 1000 * ($vm - vread0)
let read1_margin_mv = 1000 * (vread1 - $vm)
let read_ua = -1e6 * iread
let ref_ratio = $iref / iread
let leak_vdd0_na = -1e9 * (lvdd0 + lvcs0)
let leak_vpc0_na = -1e9 * lvpc0
let leak_vdd1_na = -1e9 * (lvdd1 + lvcs1)
let leak_vpc1_na = -1e9 * lvpc1
let leak0 = leak_vdd0_na + leak_vpc0_na
let leak1 = leak_vdd1_na + leak_vpc1_na
let leak_na = leak0
if leak1 > leak0
  let leak_na = leak1
end
echo "threshold_v = $vm"
echo "threshold_assist_v = $vma"
echo "read_level_v = $&vread0"
echo "read_margin_mv = $&read_margin_mv"
echo "read1_margin_mv = $&read1_margin_mv"
echo "read_ua = $&read_ua"
echo "ref_ratio = $&ref_ratio"
echo "leak_vdd0_na = $&leak_vdd0_na"
echo "leak_vpc0_na = $&leak_vpc0_na"
echo "leak_vdd1_na = $&leak_vdd1_na"
echo "leak_vpc1_na = $&leak_vpc1_na"
echo "leak_na = $&leak_na"
.endc
.end
