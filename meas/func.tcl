source [file join [file dirname [file normalize [info script]]] meas.tcl]

set usage "usage: tclsh meas/func.tcl FILE PIN_DBM NAME FREQ T1 T2 ?NAME FREQ T1 T2 ...?"
if {[llength $argv] < 6 || ([llength $argv] - 2) % 4 != 0} {
    puts stderr $usage
    exit 1
}
set bursts [lassign $argv path pin_dbm]

# Each burst is read in its own window at its own tone, and the worst of them is the figure.
try {
    set gains [dict create]
    foreach {name freq t1 t2} $bursts {
        if {![regexp {^[a-z][a-z0-9_]*$} $name]} {
            error "burst name \"$name\" is not a lower-case word"
        }
        if {[dict exists $gains $name]} {
            error "burst $name is named twice"
        }
        dict set gains $name [meas::tone_gain_db [meas::tone $path $t1 $t2 $freq] $pin_dbm]
    }
    lassign [meas::worst_band $gains] worst gain
} on error message {
    puts stderr $message
    exit 1
}

set index 0
dict for {name value} $gains {
    incr index
    puts "gain_${name}_db = [format %.6g $value]"
    if {$name eq $worst} {
        set worst_index $index
    }
}
puts "worst_burst = $worst_index"
puts "gain_db = [format %.6g $gain]"
