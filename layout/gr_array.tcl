# gr_array: the 16 x 16 cell array with its column switches, dummy bit-lines and reference cells

set out build/layout
file mkdir $out
cd $out

# Channel length of I1's pull-up (xpu1 in spice/gr_cell.sp)
set pull_up_length 2.0

# Cell pitch, periphery height and counts. The rows are as tall as the I1 pull-up
# needs, with the VDD rail kept clear of the column supply via.
set W 4.10
set vdd_y [expr {max(2.445 + $pull_up_length, 4.15)}]
set H [expr {$vdd_y + 0.535}]
set P 3.80
set rows 16

# The column supplies are split between rows 7 and 8, with the upper half's bus above the array
set lower_rows [expr {$rows / 2}]
set slices 4

# Metal2 lines of a column: select, bit-line, column supply
set select_x 0.14
set bl_x 1.45
set vcs_x 2.845

# Column supply drop through the switch, between the bit-line and the enable line
set vcs_drop_x 2.33

# Width of the select, bit-line and column supply lines between their vias
set line_w 0.14

# Control buses on metal3, top to bottom, with their pitch and width
set tracks {VPC DLA DLB CSB0 CSB1 CSB2 CSB3 REFAB REFBB CS0 CS1 CS2 CS3 REFA REFB VCSL0 VCSL1 VCSL2 VCSL3}
set bus_pitch 1.40
set track_w 0.30

proc rect {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# A 0.17 um contact at (x, y), its local interconnect 0.08 um longer on two sides:
# across the column (h) or along it (v)
proc contact {type x y {dir v}} {
    rect $type $x [expr {$y - 0.085}] [expr {$x + 0.17}] [expr {$y + 0.085}]
    if {$dir eq "h"} {
        rect li [expr {$x - 0.08}] [expr {$y - 0.085}] [expr {$x + 0.25}] [expr {$y + 0.085}]
    } else {
        rect li $x [expr {$y - 0.165}] [expr {$x + 0.17}] [expr {$y + 0.165}]
    }
}

# Stacked mcon and via1 centred on (x, y)
proc via_m2 {x y} {
    rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    rect m1 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc mcon_at {x y} {
    rect mcon $x [expr {$y - 0.085}] [expr {$x + 0.17}] [expr {$y + 0.085}]
}

# Vertical metal2 line with a via pad at y
proc column_line {x y} {
    global H line_w
    rect m2 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect m2 [expr {$x - $line_w / 2}] 0 [expr {$x + $line_w / 2}] $H
}

# Column select run: from the select contact at x = 0.14 through metal1 to the via,
# then metal2 over the column. A dummy column draws the same run for its reference
# select, so the select kick is common to the bit-line and its reference.
proc select_run {} {
    global select_x
    rect li 0.055 1.52 0.225 1.85
    mcon_at 0.055 1.685
    set x1 [expr {min(-0.02, $select_x - 0.16)}]
    set x2 [expr {max(0.30, $select_x + 0.16)}]
    rect m1 $x1 1.525 $x2 1.845
    rect via1 [expr {$select_x - 0.13}] 1.555 [expr {$select_x + 0.13}] 1.815
    column_line $select_x 1.685
}

# Bit-line or dummy bit-line with its via at y
proc bit_line {y} {
    global bl_x
    via_m2 $bl_x $y
    column_line $bl_x $y
}

# Column supply line with its via at y. A dummy column has no column supply, so a
# VDD line takes its track. It keeps the reference select from kicking the bit-line
# of the next column.
proc supply_line {y} {
    global vcs_x
    rect via1 [expr {$vcs_x - 0.13}] [expr {$y - 0.13}] [expr {$vcs_x + 0.13}] [expr {$y + 0.13}]
    column_line $vcs_x $y
}

# Row rails, word-line and n-well shared by every cell of a row
proc row_rails {} {
    global W vdd_y
    rect m1 0 0.10 $W 0.45
    rect m1 0 2.64 $W 2.95
    rect m1 0 [expr {$vdd_y - 0.155}] $W [expr {$vdd_y + 0.155}]
    rect nwell 0 1.84 $W [expr {$vdd_y + 0.325}]
}

# Substrate tap under VSS at x, well tap under VDD at x_well
proc taps {x x_well} {
    global vdd_y
    rect psd $x 0.13 [expr {$x + 0.41}] 0.42
    rect psc [expr {$x + 0.12}] 0.19 [expr {$x + 0.29}] 0.36
    rect li [expr {$x + 0.12}] 0.11 [expr {$x + 0.29}] 0.44
    mcon_at [expr {$x + 0.12}] 0.275
    rect nsd $x_well [expr {$vdd_y - 0.145}] [expr {$x_well + 0.41}] [expr {$vdd_y + 0.145}]
    rect nsc [expr {$x_well + 0.12}] [expr {$vdd_y - 0.085}] [expr {$x_well + 0.29}] [expr {$vdd_y + 0.085}]
    rect li [expr {$x_well + 0.12}] [expr {$vdd_y - 0.165}] [expr {$x_well + 0.29}] [expr {$vdd_y + 0.165}]
    mcon_at [expr {$x_well + 0.12}] $vdd_y
}

# A rerun starts each cell empty, even where its .mag is left from the last run
proc new_cell {name} {
    load $name -silent
    box -1000um -1000um 1000um 1000um
    select area
    delete
}

# Leaf cell gr_cell. Every device has its channel along the column, in four columns
# of diffusion: ng under pg, na, pd1 under pu1, pd2 under pu2. The column is
# 0.42 um wide, and the long devices only make the row taller.
new_cell gr_cell
row_rails
set pu1_top [expr {2.305 + $pull_up_length}]

# ng and pg, gates CSB
rect ndiff 0.35 0.13 0.77 0.85
rect nfet 0.35 0.415 0.77 0.565
rect poly 0.125 0.415 0.90 0.565
rect pdiff 0.35 2.02 0.77 2.94
rect pfetlvt 0.35 2.305 0.77 2.655
rect poly 0.125 2.305 0.90 2.655
rect poly 0.125 0.415 0.275 2.655
contact ndc 0.475 0.275
mcon_at 0.475 0.275
contact ndc 0.475 0.705 h
contact pdc 0.475 2.165
contact pdc 0.475 2.795
mcon_at 0.475 2.795

# select contact
rect poly 0.005 1.52 0.275 1.85
rect pc 0.055 1.60 0.225 1.77
select_run

# ag to the na gate
rect li 0.475 0.62 0.645 2.33
rect li 0.475 1.40 1.11 1.57
rect li 0.94 1.32 1.11 1.65
rect poly 0.845 0.775 1.11 1.65
rect poly 0.845 1.32 1.16 1.65
rect pc 0.94 1.40 1.11 1.57

# na, bit-line above, q below
rect ndiff 1.24 0.13 1.66 1.21
rect nfetlvt 1.24 0.425 1.66 0.925
rect poly 1.11 0.425 1.79 0.925
contact ndc 1.365 0.275
contact ndc 1.365 1.065
bit_line 1.065
rect li 1.365 0.19 2.085 0.36
rect li 1.915 0.19 2.085 1.44
rect li 1.915 1.27 2.425 1.44

# pd1 and pu1, gates qb
rect ndiff 2.13 0.13 2.55 1.50
rect nfet 2.13 0.415 2.55 1.215
rect poly 2.00 0.415 2.84 1.215
rect pdiff 2.13 2.02 2.55 [expr {$pu1_top + 0.285}]
rect pfethvt 2.13 2.305 2.55 $pu1_top
rect poly 2.00 2.305 2.84 $pu1_top
rect poly 2.69 0.415 2.84 $pu1_top
contact ndc 2.255 0.275
mcon_at 2.255 0.275
contact ndc 2.255 1.355
contact pdc 2.255 2.165
contact pdc 2.255 [expr {$pu1_top + 0.14}]
rect li 2.255 [expr {$pu1_top + 0.14}] 2.425 [expr {$vdd_y + 0.165}]
mcon_at 2.255 $vdd_y

# q: pd1 and pu1 drains to the q gate contact
rect li 2.255 1.19 2.425 2.33
rect li 2.255 1.615 3.35 1.785
rect poly 3.05 1.535 3.32 1.865
rect pc 3.10 1.615 3.27 1.785

# qb: pd2 and pu2 drains to the qb gate contact
rect poly 2.69 0.74 2.96 1.07
rect pc 2.74 0.82 2.91 0.99
rect li 2.66 0.82 3.415 0.99
rect li 3.245 0.19 3.415 1.42
rect li 3.245 0.19 3.755 0.36
rect li 3.245 1.25 3.755 1.42

# pd2 (two fingers on a shared VSS contact) and pu2, gates q
rect ndiff 3.46 0.13 3.88 1.48
rect nfetlvt 3.46 0.415 3.88 0.665
rect nfetlvt 3.46 0.945 3.88 1.195
rect poly 3.17 0.415 4.01 0.665
rect poly 3.17 0.945 4.01 1.195
rect pdiff 3.46 2.02 3.88 3.84
rect pfetlvt 3.46 2.305 3.88 3.555
rect poly 3.17 2.305 4.01 3.555
rect poly 3.17 0.415 3.32 3.555
contact ndc 3.585 0.275
contact ndc 3.585 0.805
mcon_at 3.585 0.805
rect m1 3.555 0.30 3.785 0.95
contact ndc 3.585 1.335
contact pdc 3.585 2.165
rect li 3.585 1.17 3.755 2.33
contact pdc 3.585 3.695
mcon_at 3.585 3.695

# column supply
rect m1 [expr {$vcs_x - 0.16}] 3.535 3.785 3.855
supply_line 3.695
save gr_cell

# Last cell of the lower half: its column supply line stops 0.14 um short of the top
load gr_cell
flatten gr_cell_cut
load gr_cell_cut
box [expr {$vcs_x - $line_w / 2}]um [expr {$H - 0.14}]um [expr {$vcs_x + $line_w / 2}]um ${H}um
erase m2
save gr_cell_cut

# Idle access load of a dummy bit-line, drawn as na with its gate and source at VSS
new_cell gr_idle
row_rails
taps 2.20 3.40
rect ndiff 1.24 0.13 1.66 1.21
rect nfetlvt 1.24 0.425 1.66 0.925
rect poly 1.11 0.425 1.79 0.925
rect poly 0.845 0.775 1.11 1.65
rect poly 0.845 1.32 1.16 1.65
rect pc 0.94 1.40 1.11 1.57
rect li 0.94 0.11 1.11 1.65
mcon_at 0.94 0.275
contact ndc 1.365 0.275
mcon_at 1.365 0.275
contact ndc 1.365 1.065
bit_line 1.065
select_run
supply_line $vdd_y
save gr_idle

# Reference cell: the two halves of gr_ref in two strips under shared gates, REF
# on the left gate and VDD on the right. DBL, na1, pd1, n2 in the upper strip and
# n2, na2, pd2, VSS in the lower one.
new_cell gr_refcell
row_rails
taps 0.45 3.40
rect ndiff 1.305 0.075 3.79 0.495
rect ndiff 1.305 0.905 3.79 1.325
rect nfetlvt 1.59 0.075 2.09 0.495
rect nfetlvt 1.59 0.905 2.09 1.325
rect nfet 2.505 0.075 3.505 0.495
rect nfet 2.505 0.905 3.505 1.325
rect poly 1.59 -0.055 2.09 1.995
rect poly 2.505 -0.055 3.505 1.455
contact ndc 1.365 0.285 h
contact ndc 3.56 0.285 h
mcon_at 3.56 0.285
contact ndc 1.365 1.115
contact ndc 3.56 1.115
bit_line 1.115

# n2
rect li 3.56 0.61 3.73 1.28
rect li 1.365 0.61 3.73 0.78
rect li 1.365 0.20 1.535 0.78

# REF gate to the REF line
rect pc 1.755 1.745 1.925 1.915
rect li 1.755 1.665 1.925 1.995
mcon_at 1.755 1.83
rect m1 1.695 1.67 3.36 1.99
rect via1 3.07 1.70 3.33 1.96
rect m2 3.07 0 3.33 1.99

# pull-down gates at VDD
rect poly 2.55 1.455 2.82 1.995
rect pc 2.60 1.745 2.77 1.915
rect li 2.60 1.665 2.77 [expr {$vdd_y + 0.165}]
mcon_at 2.60 $vdd_y

select_run
supply_line $vdd_y
save gr_refcell

# Column periphery: lvt bit-line hold to VPC and the transmission-gate column switch
new_cell gr_colsw
rect m1 0 0.20 $W 0.60
rect nwell 0 0 $W 2.00
rect nsd 2.00 0.255 2.41 0.545
rect nsc 2.12 0.315 2.29 0.485
rect li 2.12 0.23 2.29 0.57
mcon_at 2.12 0.40
rect m1 0 3.30 $W 3.60

rect ndiff 0.40 2.60 1.25 3.44
rect ndiff 2.35 2.60 3.20 3.24
rect pdiff 0.40 1.00 1.25 1.64
rect poly 0.75 0.87 0.90 3.57
rect poly 0.55 1.77 0.90 2.47
rect poly 2.70 2.47 2.85 3.37
rect poly 2.62 1.955 2.95 2.47
rect nfetlvt 0.75 2.60 0.90 3.44
rect nfet 2.70 2.60 2.85 3.24
rect pfet 0.75 1.00 0.90 1.64

foreach x {0.48 1.00 2.43 2.95} {
    rect li $x 2.745 [expr {$x + 0.17}] 3.095
    rect ndc $x 2.835 [expr {$x + 0.17}] 3.005
}
foreach x {0.48 1.00} {
    rect li $x 1.145 [expr {$x + 0.17}] 1.495
    rect pdc $x 1.235 [expr {$x + 0.17}] 1.405
}

# bit-line
rect li 1.00 1.32 1.17 2.92
rect li 1.00 2.835 2.60 3.005
via_m2 $bl_x 2.92
rect m2 [expr {$bl_x - 0.13}] 2.76 [expr {$bl_x + 0.13}] $P

# data-line
rect li 2.95 2.835 3.885 3.005
via_m2 3.80 2.92
rect m1 0.405 1.16 3.96 1.48
mcon_at 0.48 1.32
rect via1 3.67 1.19 3.93 1.45
rect m2 3.67 0 3.93 3.08

# VPC
rect m1 0.405 2.76 0.96 3.08
mcon_at 0.48 2.92
rect via1 0.67 2.79 0.93 3.05
rect m2 0.67 0 0.93 3.08

# column select and its complement
rect li 0.56 1.955 0.81 2.285
rect pc 0.64 2.035 0.81 2.205
mcon_at 0.64 2.12
rect m1 -0.02 1.96 0.885 2.28
rect via1 0.01 1.99 0.27 2.25
rect m2 0.01 1.96 0.27 2.28
rect m2 0.07 0 0.21 $P
rect li 2.62 2.035 3.285 2.205
rect pc 2.70 2.035 2.87 2.205
via_m2 3.20 2.12
rect m2 3.07 0 3.33 2.28

# The select line of the cells above lands on the switch's select line
if {$select_x != 0.14} {
    set x1 [expr {min(0.01, $select_x - $line_w / 2)}]
    set x2 [expr {max(0.27, $select_x + $line_w / 2)}]
    rect m2 $x1 [expr {$P - 0.30}] $x2 $P
}
save gr_colsw

# Substrate and well taps of one row, for the left edge
new_cell gr_tap
taps 0 0
save gr_tap

# Top cell
new_cell gr_array

# Each slice holds four data columns, then the dummy bit-lines of halves A and B
proc place {cell x y {nx 1} {ny 1}} {
    global W H
    box 0 0 0 0
    getcell $cell child 0 0 parent ${x}um ${y}um
    if {$nx > 1 || $ny > 1} {
        box 0 0 ${W}um ${H}um
        array $nx $ny
    }
}

for {set s 0} {$s < $slices} {incr s} {
    set x0 [expr {$s * 6 * $W}]
    place gr_cell $x0 0 4 [expr {$lower_rows - 1}]
    place gr_cell_cut $x0 [expr {($lower_rows - 1) * $H}] 4 1
    place gr_cell $x0 [expr {$lower_rows * $H}] 4 [expr {$rows - $lower_rows}]
    foreach j {4 5} {
        set x [expr {$x0 + $j * $W}]
        place gr_refcell $x 0
        place gr_idle $x $H 1 [expr {$rows - 1}]
    }
}
box 0 0 0 0
getcell gr_colsw child 0 0 parent 0um -${P}um
box 0 0 ${W}um ${P}um
array [expr {$slices * 6}] 1

set width [expr {$slices * 6 * $W}]

# Port labels, in the order of the schematic
set index 0
proc port_label {name layer x1 y1 x2 y2} {
    global index
    incr index
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make $index
}

# Word-lines
for {set r 0} {$r < $rows} {incr r} {
    set y [expr {$r * $H}]
    port_label WL$r m1 -0.60 [expr {$y + 2.64}] 0.30 [expr {$y + 2.95}]
}

# Bit-lines and dummy bit-lines at the top edge
set top [expr {$rows * $H}]
proc column_x {s j} {
    global W
    return [expr {($s * 6 + $j) * $W}]
}
for {set c 0} {$c < 16} {incr c} {
    set x [expr {[column_x [expr {$c / 4}] [expr {$c % 4}]] + $bl_x}]
    port_label BL$c m2 [expr {$x - 0.13}] [expr {$top - 0.30}] [expr {$x + 0.13}] [expr {$top + 0.60}]
}
foreach half {A B} j {4 5} {
    for {set s 0} {$s < $slices} {incr s} {
        set x [expr {[column_x $s $j] + $bl_x}]
        port_label DB$half$s m2 [expr {$x - 0.13}] [expr {$top - 0.30}] [expr {$x + 0.13}] [expr {$top + 0.60}]
    }
}

# Select, supply and data-line buses on metal3 below the periphery
set bus_top [expr {-$P - 0.60}]
set i 0
foreach track $tracks {
    set track_y($track) [expr {$bus_top - $track_w / 2 - $bus_pitch * $i}]
    set track_end($track) 0
    incr i
}
for {set k 0} {$k < 4} {incr k} {
    set track_y(VCSU$k) [expr {$rows * $H + 1.20 + $track_w / 2 + $bus_pitch * $k}]
    set track_end(VCSU$k) 0
}

proc track_rect {name x1 x2} {
    global track_y track_w
    set y $track_y($name)
    rect m3 $x1 [expr {$y - $track_w / 2}] $x2 [expr {$y + $track_w / 2}]
}

# Run a metal2 line of width w from y_end to a track, above or below it, and connect it with via2
proc drop {x_line y_end name {w 0.26}} {
    global track_y track_end
    set y $track_y($name)
    set low [expr {min($y_end, $y - 0.185)}]
    set high [expr {max($y_end, $y + 0.185)}]
    rect m2 [expr {$x_line - $w / 2}] $low [expr {$x_line + $w / 2}] $high
    rect m2 [expr {$x_line - 0.14}] [expr {$y - 0.185}] [expr {$x_line + 0.14}] [expr {$y + 0.185}]
    rect via2 [expr {$x_line - 0.14}] [expr {$y - 0.14}] [expr {$x_line + 0.14}] [expr {$y + 0.14}]
    rect m3 [expr {$x_line - 0.20}] [expr {$y - 0.20}] [expr {$x_line + 0.20}] [expr {$y + 0.20}]
    if {$x_line + 0.20 > $track_end($name)} {
        set track_end($name) [expr {$x_line + 0.20}]
    }
}

for {set s 0} {$s < $slices} {incr s} {
    for {set j 0} {$j < 6} {incr j} {
        set x [column_x $s $j]
        if {$j < 4} {
            set select CSB$j
            set enable CS$j
            set dataline [expr {$j < 2 ? "DLA" : "DLB"}]
            # The column supply steps left at the top of the switch, away from its enable line
            rect m2 [expr {$x + $vcs_drop_x - $line_w / 2}] -0.16 [expr {$x + $vcs_x + $line_w / 2}] 0
            drop [expr {$x + $vcs_drop_x}] -0.02 VCSL$j $line_w
            drop [expr {$x + $vcs_x}] $top VCSU$j $line_w
        } else {
            set half [expr {$j == 4 ? "A" : "B"}]
            set select REF${half}B
            set enable REF$half
            set dataline DL$half
            rect m2 [expr {$x + 3.07}] [expr {2.28 - $P}] [expr {$x + 3.33}] 0
        }
        drop [expr {$x + 0.14}] -$P $select
        drop [expr {$x + 3.20}] -$P $enable
        drop [expr {$x + 0.80}] -$P VPC
        drop [expr {$x + 3.80}] -$P $dataline
    }
}

# Buses and their labels, in port order
foreach name {CSB0 CSB1 CSB2 CSB3 CS0 CS1 CS2 CS3 VCSL0 VCSL1 VCSL2 VCSL3 VCSU0 VCSU1 VCSU2 VCSU3 REFA REFB REFAB REFBB} {
    set y $track_y($name)
    track_rect $name -0.60 $track_end($name)
    incr index
    box -0.60um [expr {$y - 0.15}]um 0.40um [expr {$y + 0.15}]um
    label $name c m3
    port make $index
}
foreach half {A B} {
    for {set s 0} {$s < $slices} {incr s} {
        set x1 [expr {[column_x $s 0] + 3.40}]
        set x2 [expr {[column_x $s 5] + 4.00}]
        set y $track_y(DL$half)
        track_rect DL$half $x1 $x2
        incr index
        box ${x1}um [expr {$y - 0.15}]um [expr {$x1 + 1.0}]um [expr {$y + 0.15}]um
        label DL$half$s c m3
        port make $index
    }
}

# Supply straps: VDD on the right, VSS on the left, VPC on its track
set strap_right [expr {$width + 0.60}]
rect m2 $strap_right -$P [expr {$strap_right + 1.00}] $top
rect m1 $width -3.60 [expr {$strap_right + 1.00}] -3.20
rect via1 [expr {$strap_right + 0.37}] -3.53 [expr {$strap_right + 0.63}] -3.27
for {set r 0} {$r < $rows} {incr r} {
    set y [expr {$r * $H}]
    rect m1 $width [expr {$y + $vdd_y - 0.155}] [expr {$strap_right + 1.00}] [expr {$y + $vdd_y + 0.155}]
    rect via1 [expr {$strap_right + 0.37}] [expr {$y + $vdd_y - 0.13}] [expr {$strap_right + 0.63}] [expr {$y + $vdd_y + 0.13}]
    rect m1 -2.00 [expr {$y + 0.10}] 0 [expr {$y + 0.45}]
    rect via1 -1.63 [expr {$y + 0.145}] -1.37 [expr {$y + 0.405}]
}
rect m1 -2.00 -0.50 0 -0.20
rect via1 -1.63 -0.48 -1.37 -0.22

# Taps at the left edge, so that slice 0 has one within the latch-up distance
for {set r 0} {$r < $rows} {incr r} {
    set y [expr {$r * $H}]
    rect m1 -0.95 [expr {$y + $vdd_y - 0.155}] 0 [expr {$y + $vdd_y + 0.155}]
    rect nwell -0.95 [expr {$y + 1.84}] 0 [expr {$y + $vdd_y + 0.325}]
    box 0 0 0 0
    getcell gr_tap child 0 0 parent -0.75um ${y}um
}
rect m2 -2.00 -$P -1.00 $top

incr index
box ${strap_right}um [expr {$top - 1.0}]um [expr {$strap_right + 1.00}]um ${top}um
label VDD c m2
port make $index
incr index
set y $track_y(VPC)
track_rect VPC -0.60 $track_end(VPC)
box -0.60um [expr {$y - 0.15}]um 0.40um [expr {$y + 0.15}]um
label VPC c m3
port make $index
incr index
box -2.00um [expr {$top - 1.0}]um -1.00um ${top}um
label VSS c m2
port make $index

save gr_array
gds write gr_array.gds
puts "gr_array: $index ports"
quit -noprompt
