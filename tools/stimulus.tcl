# Pin stimulus shared by the deck generators

proc level {bit} {
    return [expr {$bit ? "{vdd}" : 0}]
}

proc seconds {t} {
    return [format %.8g $t]
}

# A pin's source: one value a cycle, changing at the falling clock edge
proc pwl {values} {
    global period edge
    set points "0 [level [lindex $values 0]]"
    set previous [lindex $values 0]
    set index 0
    foreach value $values {
        if {$value != $previous} {
            set t [expr {($index + 0.5) * $period}]
            append points " [seconds $t] [level $previous] [seconds [expr {$t + $edge}]] [level $value]"
            set previous $value
        }
        incr index
    }
    return $points
}
