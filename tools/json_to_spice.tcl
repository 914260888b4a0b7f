# Yosys JSON netlist of kit cells to a SPICE subcircuit
#
# tclsh tools/json_to_spice.tcl NETLIST.json KIT.spice TOP OUT.sp PORT...
#
# Ports are single bits (A0 for A[0]) and must include VDD and VSS. Cells take
# the pin order of the kit's .subckt lines, not Liberty's, which differs.

package require json

proc fail {message} {
    puts stderr "json_to_spice: $message"
    exit 1
}

proc read_text {path} {
    if {[catch {open $path r} channel]} {
        fail "cannot read $path"
    }
    set text [read $channel]
    close $channel
    return $text
}

if {[llength $argv] < 5} {
    fail "usage: tclsh json_to_spice.tcl NETLIST.json KIT.spice TOP OUT.sp PORT..."
}
lassign $argv json_path kit_path top out_path
set port_order [lrange $argv 4 end]

set supply_net {VPWR VDD VPB VDD VGND VSS VNB VSS}

# Pin order of every kit cell

set kit_pins [dict create]
foreach line [split [read_text $kit_path] \n] {
    if {[regexp -nocase {^\.subckt\s+(\S+)\s+(.*)$} $line -> cell pins]} {
        dict set kit_pins $cell [regexp -all -inline {\S+} $pins]
    }
}
if {[dict size $kit_pins] == 0} {
    fail "no .subckt lines in $kit_path"
}

# Top module

if {[catch {json::json2dict [read_text $json_path]} design]} {
    fail "$json_path is not a JSON netlist"
}
if {![dict exists $design modules $top]} {
    fail "module $top is not in $json_path"
}
set module [dict get $design modules $top]

# Net names: port bits first, then named wires, then the bit number

proc bit_name {name width index} {
    if {$width == 1} {
        return $name
    }
    return $name$index
}

set net [dict create 0 VSS 1 VDD]
set port_bits [dict create]
dict for {name port} [dict get $module ports] {
    set bits [dict get $port bits]
    set width [llength $bits]
    set index 0
    foreach bit $bits {
        set spice_name [bit_name $name $width $index]
        if {$bit in {x z}} {
            fail "port bit $spice_name is undriven"
        }
        if {$bit in {0 1}} {
            fail "port bit $spice_name is tied to a constant"
        }
        if {[dict exists $net $bit]} {
            fail "port bits $spice_name and [dict get $net $bit] share one net"
        }
        dict set net $bit $spice_name
        dict set port_bits $spice_name [dict get $port direction]
        incr index
    }
}
dict for {name wire} [dict get $module netnames] {
    if {[dict get $wire hide_name]} {
        continue
    }
    set bits [dict get $wire bits]
    set width [llength $bits]
    set index 0
    foreach bit $bits {
        if {![dict exists $net $bit]} {
            dict set net $bit [regsub -all {[^A-Za-z0-9_]} [bit_name $name $width $index] _]
        }
        incr index
    }
}

proc net_of {bit} {
    global net
    if {$bit in {x z}} {
        return ""
    }
    if {![dict exists $net $bit]} {
        dict set net $bit n$bit
    }
    return [dict get $net $bit]
}

# Port list against the module

foreach name $port_order {
    if {$name in {VDD VSS}} {
        continue
    }
    if {![dict exists $port_bits $name]} {
        fail "port $name is not a bit of module $top"
    }
}
foreach name [dict keys $port_bits] {
    if {$name ni $port_order} {
        fail "module port bit $name is missing from the port list"
    }
}
foreach name {VDD VSS} {
    if {$name ni $port_order} {
        fail "port list lacks $name"
    }
}

# Instances

set lines {}
set counts [dict create]
set index 0
set open_pins 0
foreach cell_name [lsort -dictionary [dict keys [dict get $module cells]]] {
    set cell [dict get $module cells $cell_name]
    set type [dict get $cell type]
    if {![dict exists $kit_pins $type]} {
        fail "cell $cell_name is $type, which the kit netlist lacks"
    }
    set connections [dict get $cell connections]
    set directions [dict get $cell port_directions]
    dict for {pin bits} $connections {
        if {$pin ni [dict get $kit_pins $type]} {
            fail "$type has no pin $pin"
        }
    }
    set nodes {}
    foreach pin [dict get $kit_pins $type] {
        if {[dict exists $supply_net $pin]} {
            lappend nodes [dict get $supply_net $pin]
            continue
        }
        set node ""
        if {[dict exists $connections $pin]} {
            set node [net_of [lindex [dict get $connections $pin] 0]]
        }
        if {$node eq ""} {
            if {[dict exists $directions $pin] && [dict get $directions $pin] eq "output"} {
                set node open[incr open_pins]
            } else {
                fail "input $pin of $cell_name ($type) is not connected"
            }
        }
        lappend nodes $node
    }
    if {[dict get $cell hide_name]} {
        set instance X[incr index]
    } else {
        set instance X[regsub -all {[^A-Za-z0-9_]} $cell_name _]
    }
    lappend lines "$instance [join $nodes] $type"
    dict incr counts $type
}

# Output

set total 0
foreach count [dict values $counts] {
    incr total $count
}
if {[catch {open $out_path w} channel]} {
    fail "cannot write $out_path"
}
puts $channel "* $top in sky130_fd_sc_hd cells, written by tools/json_to_spice.tcl from [file tail $json_path]"
puts $channel "* $total cells"
puts $channel ""
puts $channel ".subckt $top [join $port_order]"
foreach line $lines {
    puts $channel $line
}
puts $channel ".ends $top"
close $channel
puts "$out_path: $total cells"
