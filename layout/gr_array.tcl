# gr_array: the 16 x 16 cell array with its column switches, dummy bit-lines and reference cells

set out build/layout
file mkdir $out
cd $out

# Cell pitch, periphery height and counts
set W 7.65
set H 4.70
set P 3.80
set rows 16
set slices 4

# Centre of the select track in a column
set select_x 3.90

proc rect {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# A 0.17 um contact with its local interconnect, 0.35 um tall
proc contact {type x y} {
    rect li $x [expr {$y - 0.175}] [expr {$x + 0.17}] [expr {$y + 0.175}]
    rect $type $x [expr {$y - 0.085}] [expr {$x + 0.17}] [expr {$y + 0.085}]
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

# Column select run: metal1 under the bit-line to the via, then metal2 over the column.
# A dummy column draws the same run for its reference select, so the select kick is
# common to the bit-line and its reference.
proc select_run {{dy 0}} {
    global H select_x
    rect m1 0.565 [expr {2.39 + $dy}] [expr {$select_x + 0.16}] [expr {2.71 + $dy}]
    rect via1 [expr {$select_x - 0.13}] [expr {2.42 + $dy}] [expr {$select_x + 0.13}] [expr {2.68 + $dy}]
    rect m2 [expr {$select_x - 0.13}] 0 [expr {$select_x + 0.13}] $H
}

# A dummy column has no column supply, so a VDD line takes its track. It keeps the
# reference select from kicking the bit-line of the next column.
proc supply_shield {} {
    global H
    rect m2 5.535 0 5.795 $H
    rect via1 5.535 4.07 5.795 4.33
}

# Row rails, word-line and n-well shared by every cell of a row
proc row_rails {} {
    global W
    rect m1 0 0.10 $W 0.45
    rect m1 0 3.50 $W 3.80
    rect m1 0 4.00 $W 4.40
    rect nwell 0 2.40 $W 4.55
}

# Substrate tap under VSS, well tap under VDD
proc taps {} {
    rect psd 4.08 0.13 4.49 0.42
    rect psc 4.20 0.19 4.37 0.36
    rect li 4.20 0.11 4.37 0.44
    mcon_at 4.20 0.275
    rect nsd 4.83 4.055 5.24 4.345
    rect nsc 4.95 4.115 5.12 4.285
    rect li 4.95 4.035 5.12 4.365
    mcon_at 4.95 4.20
}

# A rerun starts each cell empty, even where its .mag is left from the last run
proc new_cell {name} {
    load $name -silent
    box -1000um -1000um 1000um 1000um
    select area
    delete
}

# Leaf cell gr_cell
new_cell gr_cell
row_rails

# diffusion: pg/ng, na/pd1 with pu1, pd2 with pu2
rect ndiff 0.20 1.32 1.25 1.74
rect ndiff 1.55 1.32 4.45 1.74
rect ndiff 6.30 0.90 7.20 1.74
rect pdiff 0.20 2.94 1.25 3.36
rect pdiff 2.44 2.94 5.20 3.36
rect pdiff 5.50 2.94 7.45 3.36

# gates: CSB, ag, qb, q
rect poly 0.75 1.19 0.90 1.90
rect poly 0.55 1.90 0.90 3.49
rect poly 1.90 1.19 2.40 2.265
rect poly 2.85 1.19 3.65 2.40
rect poly 2.85 2.40 4.85 3.49
rect poly 6.60 0.77 6.85 1.90
rect poly 5.85 1.90 7.10 3.49
rect nfet 0.75 1.32 0.90 1.74
rect nfetlvt 1.90 1.32 2.40 1.74
rect nfet 2.85 1.32 3.65 1.74
rect nfetlvt 6.60 0.90 6.85 1.74
rect pfetlvt 0.55 2.94 0.90 3.36
rect pfethvt 2.85 2.94 4.85 3.36
rect pfetlvt 5.85 2.94 7.10 3.36

# diffusion contacts
foreach x {0.28 1.00 1.63 2.52 4.20 6.37 6.95} { contact ndc $x 1.53 }
foreach x {0.28 1.00 2.52 4.95 5.58 7.20} { contact pdc $x 3.15 }
rect li 6.95 2.975 7.37 3.325

# supplies and taps
rect li 0.28 0.11 0.45 1.53
taps
rect li 4.20 0.11 4.37 1.53
rect li 6.37 0.11 6.54 1.53
foreach x {0.28 6.37} { mcon_at $x 0.275 }
rect li 4.95 3.15 5.12 4.37

# word-line tap of pg
rect li 0.28 3.15 0.45 3.815
mcon_at 0.28 3.65

# ag: pg and ng drains to the na gate
rect li 1.00 1.53 1.17 3.15
rect li 1.00 2.015 2.25 2.185
rect pc 2.00 2.015 2.17 2.185

# q to the q gate, qb to the qb gate
rect li 2.52 1.53 2.69 3.15
rect li 2.52 2.015 6.33 2.185
rect pc 6.08 2.015 6.25 2.185
rect li 6.95 1.53 7.12 3.15
rect li 4.40 2.465 7.12 2.635
rect pc 4.48 2.465 4.65 2.635

# CSB gate
rect li 0.56 2.385 0.81 2.715
rect pc 0.64 2.465 0.81 2.635
mcon_at 0.64 2.55
select_run

# bit-line, column select and column supply on metal2
via_m2 1.715 1.53
via_m2 5.665 3.15
rect m2 1.585 0 1.845 $H
rect m2 5.535 0 5.795 $H
save gr_cell

# Idle access load of a dummy bit-line, its gate and source at VSS
new_cell gr_idle
row_rails
taps
rect ndiff 1.55 1.32 2.77 1.74
rect poly 1.90 0.87 2.40 1.87
rect nfetlvt 1.90 1.32 2.40 1.74
contact ndc 1.63 1.53
contact ndc 2.52 1.53
rect li 2.52 0.11 2.69 1.53
rect li 1.92 0.95 2.69 1.12
rect pc 2.00 0.95 2.17 1.12
mcon_at 2.52 0.275
via_m2 1.715 1.53
rect m2 1.585 0 1.845 $H
select_run
supply_shield
save gr_idle

# Reference cell: access, pull-down, access, pull-down in series
new_cell gr_refcell
row_rails
taps
rect ndiff 1.55 1.32 7.10 1.74
rect poly 1.90 1.19 2.40 2.265
rect poly 4.55 1.19 5.05 2.265
rect poly 2.85 1.19 3.85 3.40
rect poly 5.50 1.19 6.50 3.40
rect nfetlvt 1.90 1.32 2.40 1.74
rect nfet 2.85 1.32 3.85 1.74
rect nfetlvt 4.55 1.32 5.05 1.74
rect nfet 5.50 1.32 6.50 1.74
contact ndc 1.63 1.53
contact ndc 6.85 1.53
rect li 6.85 0.11 7.02 1.53
mcon_at 6.85 0.275

# REF gates
rect li 1.92 2.015 4.90 2.185
rect pc 2.00 2.015 2.17 2.185
rect pc 4.65 2.015 4.82 2.185
via_m2 3.20 2.10
rect m2 3.07 0 3.33 2.26

# pull-down gates at VDD
foreach x {3.39 5.99} {
    rect pc $x 3.065 [expr {$x + 0.17}] 3.235
    rect li $x 2.985 [expr {$x + 0.17}] 4.37
    mcon_at $x 4.20
}
via_m2 1.715 1.53
rect m2 1.585 0 1.845 $H

# select run raised 0.05 um to clear the REF via
select_run 0.05
supply_shield
save gr_refcell

# Column periphery: bit-line hold to VPC and the transmission-gate column switch
new_cell gr_colsw
rect m1 0 0.20 $W 0.60
rect nwell 0 0 $W 2.00
rect nsd 4.60 0.255 5.01 0.545
rect nsc 4.72 0.315 4.89 0.485
rect li 4.72 0.23 4.89 0.57
mcon_at 4.72 0.40
rect m1 0 3.30 $W 3.60
rect psd 6.00 2.775 6.41 3.065
rect psc 6.12 2.835 6.29 3.005
rect li 6.12 2.755 6.29 3.535
mcon_at 6.12 3.45

rect ndiff 0.40 2.60 1.25 3.44
rect ndiff 2.35 2.60 3.20 3.24
rect pdiff 0.40 1.00 1.25 1.64
rect poly 0.75 0.87 0.90 3.57
rect poly 0.55 1.77 0.90 2.47
rect poly 2.70 2.47 2.85 3.37
rect poly 2.62 1.955 2.95 2.47
rect nfet 0.75 2.60 0.90 3.44
rect nfet 2.70 2.60 2.85 3.24
rect pfet 0.75 1.00 0.90 1.64

foreach x {0.48 1.00 2.43 2.95} { contact ndc $x 2.92 }
foreach x {0.48 1.00} { contact pdc $x 1.32 }

# bit-line
rect li 1.00 1.32 1.17 2.92
rect li 1.00 2.835 2.60 3.005
via_m2 1.715 2.92
rect m2 1.585 2.76 1.845 $P

# data-line
rect li 2.95 2.835 4.685 3.005
via_m2 4.60 2.92
rect m1 0.405 1.16 4.76 1.48
mcon_at 0.48 1.32
rect via1 4.47 1.19 4.73 1.45
rect m2 4.47 0 4.73 3.08

# VPC
rect m1 0.04 2.76 0.725 3.08
mcon_at 0.48 2.92
rect via1 0.07 2.79 0.33 3.05
rect m2 0.07 0 0.33 3.08

# column select and its complement
rect li 0.56 1.955 0.81 2.285
rect pc 0.64 2.035 0.81 2.205
via_m2 0.725 2.12
rect m2 0.595 0 0.855 $P
rect li 2.62 2.035 3.285 2.205
rect pc 2.70 2.035 2.87 2.205
via_m2 3.20 2.12
rect m2 3.07 0 3.33 $P
save gr_colsw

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
    place gr_cell $x0 0 4 $rows
    foreach j {4 5} {
        set x [expr {$x0 + $j * $W}]
        place gr_refcell $x 0
        place gr_idle $x $H 1 [expr {$rows - 1}]
    }
}
box 0 0 ${W}um ${P}um
getcell gr_colsw child 0 0 parent 0um -${P}um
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
    port_label WL$r m1 -0.60 [expr {$y + 3.50}] 0.30 [expr {$y + 3.80}]
}

# Bit-lines and dummy bit-lines at the top edge
set top [expr {$rows * $H}]
proc column_x {s j} {
    global W
    return [expr {($s * 6 + $j) * $W}]
}
for {set c 0} {$c < 16} {incr c} {
    set x [expr {[column_x [expr {$c / 4}] [expr {$c % 4}]] + 1.585}]
    port_label BL$c m2 $x [expr {$top - 0.30}] [expr {$x + 0.26}] [expr {$top + 0.60}]
}
foreach half {A B} j {4 5} {
    for {set s 0} {$s < $slices} {incr s} {
        set x [expr {[column_x $s $j] + 1.585}]
        port_label DB$half$s m2 $x [expr {$top - 0.30}] [expr {$x + 0.26}] [expr {$top + 0.60}]
    }
}

# Select, supply and data-line buses on metal3 below the periphery
set bus_top [expr {-$P - 0.60}]
set tracks {CSB0 CSB1 CSB2 CSB3 CS0 CS1 CS2 CS3 VCS0 VCS1 VCS2 VCS3 REFA REFB REFAB REFBB VPC DLA DLB}
set i 0
foreach track $tracks {
    set track_y($track) [expr {$bus_top - 0.20 - 0.70 * $i}]
    incr i
}
set bus_bottom [expr {$track_y(DLB) - 0.20}]

proc track_rect {name x1 x2} {
    global track_y
    set y $track_y($name)
    rect m3 $x1 [expr {$y - 0.20}] $x2 [expr {$y + 0.20}]
}

# Drop a metal2 line from y_top to a track and connect it with via2
proc drop {x_line y_top name} {
    global track_y
    set y $track_y($name)
    rect m2 [expr {$x_line - 0.13}] [expr {$y - 0.185}] [expr {$x_line + 0.13}] $y_top
    rect m2 [expr {$x_line - 0.14}] [expr {$y - 0.185}] [expr {$x_line + 0.14}] [expr {$y + 0.185}]
    rect via2 [expr {$x_line - 0.14}] [expr {$y - 0.14}] [expr {$x_line + 0.14}] [expr {$y + 0.14}]
}

for {set s 0} {$s < $slices} {incr s} {
    for {set j 0} {$j < 6} {incr j} {
        set x [column_x $s $j]
        if {$j < 4} {
            set select CSB$j
            set enable CS$j
            set dataline [expr {$j < 2 ? "DLA" : "DLB"}]
            drop [expr {$x + 5.665}] 0 VCS$j
            drop [expr {$x + $select_x}] 0 CSB$j
        } else {
            set half [expr {$j == 4 ? "A" : "B"}]
            set select REF${half}B
            set enable REF$half
            set dataline DL$half
            drop [expr {$x + $select_x}] 0 $select
        }
        drop [expr {$x + 0.725}] -$P $select
        drop [expr {$x + 3.20}] -$P $enable
        drop [expr {$x + 0.20}] -$P VPC
        drop [expr {$x + 4.60}] -$P $dataline
    }
}

# Buses and their labels, in port order
foreach name {CSB0 CSB1 CSB2 CSB3 CS0 CS1 CS2 CS3 VCS0 VCS1 VCS2 VCS3 REFA REFB REFAB REFBB} {
    set y $track_y($name)
    track_rect $name -0.60 $width
    incr index
    box -0.60um [expr {$y - 0.20}]um 0.40um [expr {$y + 0.20}]um
    label $name c m3
    port make $index
}
foreach half {A B} {
    for {set s 0} {$s < $slices} {incr s} {
        set x1 [expr {[column_x $s 0] + 3.40}]
        set x2 [expr {[column_x $s 5] + 5.00}]
        set y $track_y(DL$half)
        track_rect DL$half $x1 $x2
        incr index
        box ${x1}um [expr {$y - 0.20}]um [expr {$x1 + 1.0}]um [expr {$y + 0.20}]um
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
    rect m1 $width [expr {$y + 4.00}] [expr {$strap_right + 1.00}] [expr {$y + 4.40}]
    rect via1 [expr {$strap_right + 0.37}] [expr {$y + 4.07}] [expr {$strap_right + 0.63}] [expr {$y + 4.33}]
    rect m1 -2.00 [expr {$y + 0.10}] 0 [expr {$y + 0.45}]
    rect via1 -1.63 [expr {$y + 0.145}] -1.37 [expr {$y + 0.405}]
}
rect m1 -2.00 -0.50 0 -0.20
rect via1 -1.63 -0.48 -1.37 -0.22
rect m2 -2.00 -$P -1.00 $top

incr index
box ${strap_right}um [expr {$top - 1.0}]um [expr {$strap_right + 1.00}]um ${top}um
label VDD c m2
port make $index
incr index
set y $track_y(VPC)
track_rect VPC -0.60 $width
box -0.60um [expr {$y - 0.20}]um 0.40um [expr {$y + 0.20}]um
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
