source [file join [file dirname [file normalize [info script]]] meas.tcl]

set usage "usage: tclsh meas/settle.tcl FILE VDD T_UP T_CHANGE ?T_CHANGE ...? T_END"
if {[llength $argv] < 4} {
    puts stderr $usage
    exit 1
}
set edges [lassign $argv path vdd]

# Logic level of a pin at time t, 1 or 0, or an error between the rails.
proc pin_level {path times levels vdd pin t} {
    set level [meas::value_at $times $levels $t]
    if {$level > 0.9 * $vdd} {
        return 1
    } elseif {$level < 0.1 * $vdd} {
        return 0
    }
    error "$path: the $pin pin reads [format %.4g $level] V at $t s, at neither rail"
}

# mid selects the middle mode whatever band is.
proc mode_name {band mid} {
    if {$mid} {
        return mid
    }
    expr {$band ? "lo" : "hi"}
}

# The file holds time and core current, time and vcas, time and the band pin, time and the mid pin,
# as wrdata writes them. The first window follows power-up and is named by the mode it powers up in,
# each later one by the modes before and after its change. A window settles when both the core current
# and vcas have, so the later of the two is its figure.
try {
    set vdd [meas::number vdd $vdd]
    if {$vdd <= 0.0} {
        error "vdd must be positive, got $vdd"
    }
    set rows [meas::read_table $path]
    meas::require_columns $path $rows 8
    set times {}
    set core {}
    set vcas {}
    set band {}
    set mid {}
    set line 0
    foreach row $rows {
        incr line
        lassign $row t current t_vcas cascode t_band band_level t_mid mid_level
        if {$t != $t_vcas || $t != $t_band || $t != $t_mid} {
            error "$path: line $line: the time columns disagree"
        }
        lappend times $t
        lappend core $current
        lappend vcas $cascode
        lappend band $band_level
        lappend mid $mid_level
    }
    meas::require_rising $path $times time

    set edges [lmap t $edges {meas::number "window edge" $t}]
    meas::require_rising "window edges" $edges "edge"
    if {[lindex $edges 0] < [lindex $times 0] || [lindex $edges end] > [lindex $times end]} {
        error "$path: windows $edges s reach outside the data [lindex $times 0] to [lindex $times end] s"
    }

    set figures {}
    set mode {}
    foreach t1 [lrange $edges 0 end-1] t2 [lrange $edges 1 end] {
        set next [mode_name [pin_level $path $times $band $vdd band $t2] [pin_level $path $times $mid $vdd mid $t2]]
        if {$mode eq ""} {
            set name up_$next
        } elseif {$next eq $mode} {
            error "$path: the mode stays $mode in the window $t1 to $t2 s"
        } else {
            set name ${mode}_to_$next
        }
        if {[dict exists $figures $name]} {
            error "$path: two windows give settle_${name}_us"
        }
        set seconds 0.0
        foreach what {"core current" vcas} values [list $core $vcas] {
            if {[catch {meas::settle_time $times $values $t1 $t2 0.01} result]} {
                error "$path: settle_${name}_us: $what $result"
            }
            set seconds [expr {max($seconds, $result)}]
        }
        dict set figures $name $seconds
        set mode $next
    }
} on error message {
    puts stderr $message
    exit 1
}

dict for {name seconds} $figures {
    puts "settle_${name}_us = [format %.4g [expr {1e6 * $seconds}]]"
}
