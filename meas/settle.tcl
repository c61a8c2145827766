source [file join [file dirname [file normalize [info script]]] meas.tcl]

set usage "usage: tclsh meas/settle.tcl FILE VDD T_UP T_CHANGE ?T_CHANGE ...? T_END"
if {[llength $argv] < 4} {
    puts stderr $usage
    exit 1
}
set edges [lassign $argv path vdd]

# The file holds time and core current, then time and the band pin, as wrdata writes them.
# The first window follows power-up, and each later one a band change, named by where the band pin went.
try {
    set vdd [meas::number vdd $vdd]
    if {$vdd <= 0.0} {
        error "vdd must be positive, got $vdd"
    }
    set rows [meas::read_table $path]
    meas::require_columns $path $rows 4
    set times {}
    set core {}
    set band {}
    set line 0
    foreach row $rows {
        incr line
        lassign $row t current t_band level
        if {$t != $t_band} {
            error "$path: line $line: the two time columns disagree"
        }
        lappend times $t
        lappend core $current
        lappend band $level
    }
    meas::require_rising $path $times time

    set figures {}
    set state {}
    foreach t1 [lrange $edges 0 end-1] t2 [lrange $edges 1 end] {
        set level [meas::value_at $times $band [meas::number "window end" $t2]]
        if {$level > 0.9 * $vdd} {
            set next 1
        } elseif {$level < 0.1 * $vdd} {
            set next 0
        } else {
            error "$path: the band pin reads [format %.4g $level] V at $t2 s, at neither rail"
        }
        if {$state eq ""} {
            set name up
        } elseif {$next == $state} {
            error "$path: the band pin did not change in the window $t1 to $t2 s"
        } else {
            set name [expr {$next ? "to_lo" : "to_hi"}]
        }
        if {[dict exists $figures $name]} {
            error "$path: two windows give settle_${name}_us"
        }
        dict set figures $name [meas::settle_time $times $core $t1 $t2 0.01]
        set state $next
    }
} on error message {
    puts stderr $message
    exit 1
}

dict for {name seconds} $figures {
    puts "settle_${name}_us = [format %.4g [expr {1e6 * $seconds}]]"
}
