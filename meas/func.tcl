source [file join [file dirname [file normalize [info script]]] meas.tcl]

set usage "usage: tclsh meas/func.tcl FILE PIN_DBM HI_T1 HI_T2 LO_T1 LO_T2"
if {[llength $argv] != 6} {
    puts stderr $usage
    exit 1
}
lassign $argv path pin_dbm hi_t1 hi_t2 lo_t1 lo_t2

try {
    set gains [dict create]
    dict set gains hi [meas::tone_gain_db [meas::tone $path $hi_t1 $hi_t2 2.0e9] $pin_dbm]
    dict set gains lo [meas::tone_gain_db [meas::tone $path $lo_t1 $lo_t2 0.95e9] $pin_dbm]
    lassign [meas::worst_band $gains] band gain
} on error message {
    puts stderr $message
    exit 1
}

puts "gain_hi_db = [format %.6g [dict get $gains hi]]"
puts "gain_lo_db = [format %.6g [dict get $gains lo]]"
puts "worst_is_lo = [expr {$band eq "lo"}]"
puts "gain_db = [format %.6g $gain]"
