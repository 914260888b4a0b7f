#!/usr/bin/env tclsh
# Datasheet plots from the tables of `make plot-tables`, drawn by gnuplot
#   tclsh tools/draw_plots.tcl access|energy|standby|split TABLES OUTPUT

proc fail {message} {
    puts stderr "draw_plots: $message"
    exit 1
}

# Rows of a table file as dictionaries keyed by its header
proc rows {path} {
    if {![file readable $path]} {
        fail "no table $path"
    }
    set channel [open $path r]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    set header {}
    set result {}
    foreach line $lines {
        if {$line eq "" || [string index $line 0] eq "#"} continue
        set fields [split $line \t]
        if {[lindex $fields 0] eq "run"} {
            set header $fields
            continue
        }
        if {$header eq "" || [llength $fields] != [llength $header]} {
            fail "$path holds '$line'"
        }
        set row [dict create]
        foreach name $header value $fields {
            dict set row $name $value
        }
        lappend result $row
    }
    if {[llength $result] == 0} {
        fail "$path holds no row"
    }
    return $result
}

proc number {row name} {
    set value [dict get $row $name]
    if {![string is double -strict $value]} {
        fail "$name is '$value' in run [dict get $row run]"
    }
    return $value
}

proc gnuplot {script} {
    if {[auto_execok gnuplot] eq ""} {
        fail "no gnuplot on PATH"
    }
    if {[catch {exec gnuplot << $script} message]} {
        fail "gnuplot: $message"
    }
}

proc terminal {output} {
    return "set terminal pngcairo size 640,400 font 'sans,10'\nset output '$output'\nset grid\n"
}

lassign $argv plot tables folder
if {$folder eq ""} {
    fail "usage: draw_plots.tcl access|energy|standby|split TABLES OUTPUT"
}

switch -- $plot {
    access {
        set script [terminal [file join $folder access_temperature.png]]
        append script "set xlabel 'Temperature (C)'\nset ylabel 'Access, CLK to Q (ns)'\nset key bottom right\n"
        append script "set yrange \[0:14\]\nset arrow from -40,12 to 85,12 nohead dashtype 2\nset label 'Q valid, 12 ns' at -38,12.5\n"
        set data {}
        foreach corner {ss tt ff} {
            set points {}
            foreach row [rows [file join $tables access.dat]] {
                if {[dict get $row corner] eq $corner} {
                    lappend points "[number $row temp] [number $row tacc_ns]"
                }
            }
            if {[llength $points] == 0} {
                fail "no access run at $corner"
            }
            append data "[join $points \n]\ne\n"
            lappend plots "'-' with linespoints title '$corner'"
        }
        append script "plot [join $plots {, }]\n$data"
    }
    energy {
        set script [terminal [file join $folder energy_access.png]]
        append script "set style data histograms\nset style histogram clustered gap 1\nset style fill solid 0.7\n"
        append script "set ylabel 'Energy from VDD and VPC (pJ)'\nset key top left\nset yrange \[0:*\]\n"
        append script "set arrow from graph 0, first 4 to graph 1, first 4 nohead dashtype 2\n"
        set data {}
        set plots {}
        foreach {name title} {e_read0_after1_pj {read 0000 after 1111} e_write1_over0_pj {write 1111 over 0000} e_write0_over1_pj {write 0000 over 1111} e_read1_after0_pj {read 1111 after 0000}} {
            set points {}
            foreach row [rows [file join $tables energy.dat]] {
                lappend points "[dict get $row corner] [number $row $name]"
            }
            append data "[join $points \n]\ne\n"
            lappend plots "'-' using 2:xtic(1) title '$title'"
        }
        append script "plot [join $plots {, }]\n$data"
    }
    standby {
        set script [terminal [file join $folder standby_temperature.png]]
        append script "set xlabel 'Temperature (C)'\nset ylabel 'Standby current at ff (uA)'\nset logscale y\nset key top left\n"
        set data {}
        set plots {}
        foreach {name title} {i_standby0_ua {every cell 0} i_standby1_ua {every cell 1}} {
            set points {}
            foreach row [rows [file join $tables standby.dat]] {
                lappend points "[number $row temp] [number $row $name]"
            }
            append data "[join $points \n]\ne\n"
            lappend plots "'-' with linespoints title '$title'"
        }
        append script "plot [join $plots {, }]\n$data"
    }
    split {
        set values {}
        foreach row [rows [file join $tables split.dat]] {
            if {[dict get $row sample] ne "-"} {
                lappend values [number $row split_mv]
            }
        }
        if {[llength $values] != 40} {
            fail "[llength $values] split samples, not 40"
        }
        set script [terminal [file join $folder split_histogram.png]]
        append script "set xlabel 'Data-line split at SAE, smaller of the two values (mV)'\nset ylabel 'Samples'\n"
        append script "set style fill solid 0.7\nset boxwidth 4\nset xrange \[50:*\]\nset yrange \[0:*\]\nset offsets 0, 0, 1, 0\nset key top left\n"
        append script "set arrow from 60, graph 0 to 60, graph 1 nohead dashtype 2\n"
        append script "bin(x) = 5 * floor(x / 5) + 2.5\n"
        append script "plot '-' using (bin(\$1)):(1.0) smooth frequency with boxes title '40 samples, ss, -40 C'\n[join $values \n]\ne\n"
    }
    default {
        fail "no plot '$plot'"
    }
}
gnuplot $script
puts "draw_plots: $plot drawn in $folder"
