# Waveform access for the measurement scripts
#
# A waveform file is what ngspice's wrdata writes with wr_singlescale and
# wr_vecnames set: one header line of vector names, then one row of numbers a
# time point, time first. Every reader here fails loudly on a missing file, a
# missing vector or a line that does not parse, so a broken run never reads as
# a good figure.

namespace eval wave {
    namespace export read column at cross crossings integrate minimum maximum report
}

proc wave::read {path} {
    if {![file readable $path]} {
        error "wave: no readable file $path"
    }
    set channel [open $path r]
    set text [::read $channel]
    close $channel

    set lines [split [string trim $text] \n]
    if {[llength $lines] < 3} {
        error "wave: $path holds fewer than two time points"
    }
    set names [string tolower [lindex $lines 0]]
    if {[lindex $names 0] ne "time"} {
        error "wave: $path does not start with a time column"
    }
    set width [llength $names]
    foreach name $names {
        dict set data $name {}
    }

    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        if {[llength $line] != $width} {
            error "wave: $path line $number has [llength $line] fields, expected $width"
        }
        foreach name $names value $line {
            if {![string is double -strict $value]} {
                error "wave: $path line $number holds '$value', not a number"
            }
            dict lappend data $name $value
        }
    }

    set times [dict get $data time]
    set previous -Inf
    foreach t $times {
        if {$t < $previous} {
            error "wave: $path has time running backwards at $t"
        }
        set previous $t
    }
    return $data
}

proc wave::column {data name} {
    set name [string tolower $name]
    if {![dict exists $data $name]} {
        error "wave: no vector $name (have [dict keys $data])"
    }
    return [dict get $data $name]
}

# Linear interpolation of vector name at time t
proc wave::at {data name t} {
    set times [column $data time]
    set values [column $data $name]
    if {$t < [lindex $times 0] || $t > [lindex $times end]} {
        error "wave: time $t lies outside the run"
    }
    set low 0
    set high [expr {[llength $times] - 1}]
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $times $middle] <= $t} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set t0 [lindex $times $low]
    set t1 [lindex $times $high]
    set v0 [lindex $values $low]
    set v1 [lindex $values $high]
    if {$t1 == $t0} {
        return $v1
    }
    return [expr {$v0 + ($v1 - $v0) * ($t - $t0) / ($t1 - $t0)}]
}

# Times at which name crosses level in the given direction (rise, fall or
# either), within the window from start to stop
proc wave::crossings {data name level direction {start -Inf} {stop Inf}} {
    if {$direction ni {rise fall either}} {
        error "wave: direction must be rise, fall or either, not $direction"
    }
    set times [column $data time]
    set values [column $data $name]
    set found {}
    set t0 [lindex $times 0]
    set v0 [lindex $values 0]
    foreach t1 [lrange $times 1 end] v1 [lrange $values 1 end] {
        if {$t1 >= $start && $t0 <= $stop} {
            set rising [expr {$v0 < $level && $v1 >= $level}]
            set falling [expr {$v0 > $level && $v1 <= $level}]
            if {($rising && $direction ne "fall") || ($falling && $direction ne "rise")} {
                set t [expr {$t0 + ($level - $v0) * ($t1 - $t0) / ($v1 - $v0)}]
                if {$t >= $start && $t <= $stop} {
                    lappend found $t
                }
            }
        }
        set t0 $t1
        set v0 $v1
    }
    return $found
}

# First crossing in the window; an error where there is none
proc wave::cross {data name level direction {start -Inf} {stop Inf}} {
    set found [crossings $data $name $level $direction $start $stop]
    if {[llength $found] == 0} {
        error "wave: $name never crosses $level ($direction) between $start and $stop"
    }
    return [lindex $found 0]
}

# First time in the window at which name is at or above level: the start if it
# already is, else its first rising crossing; empty if it never gets there
proc wave::reached {data name level start stop} {
    if {[at $data $name $start] >= $level} {
        return $start
    }
    return [lindex [crossings $data $name $level rise $start $stop] 0]
}

# Trapezoidal integral of name over the window
proc wave::integrate {data name start stop} {
    if {$stop <= $start} {
        error "wave: empty integration window $start to $stop"
    }
    set times [column $data time]
    set values [column $data $name]
    if {$start < [lindex $times 0] || $stop > [lindex $times end]} {
        error "wave: window $start to $stop lies outside the run"
    }
    set sum 0.0
    set t0 [lindex $times 0]
    set v0 [lindex $values 0]
    foreach t1 [lrange $times 1 end] v1 [lrange $values 1 end] {
        set left [expr {max($t0, $start)}]
        set right [expr {min($t1, $stop)}]
        if {$right > $left} {
            set slope [expr {($v1 - $v0) / ($t1 - $t0)}]
            set a [expr {$v0 + $slope * ($left - $t0)}]
            set b [expr {$v0 + $slope * ($right - $t0)}]
            set sum [expr {$sum + 0.5 * ($a + $b) * ($right - $left)}]
        }
        set t0 $t1
        set v0 $v1
    }
    return $sum
}

proc wave::extreme {data name start stop pick} {
    set times [column $data time]
    set values [column $data $name]
    set best {}
    foreach t $times v $values {
        if {$t >= $start && $t <= $stop} {
            if {$best eq "" || ($pick eq "min" ? $v < $best : $v > $best)} {
                set best $v
            }
        }
    }
    if {$best eq ""} {
        error "wave: no point of $name between $start and $stop"
    }
    return $best
}

proc wave::minimum {data name start stop} {
    return [extreme $data $name $start $stop min]
}

proc wave::maximum {data name start stop} {
    return [extreme $data $name $start $stop max]
}

# Print a figure in the form that sign-off reads
proc wave::report {name value {format %.4g}} {
    if {![string is double -strict $value]} {
        error "wave: figure $name is '$value', not a number"
    }
    puts "$name = [format $format $value]"
}
