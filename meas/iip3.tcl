source [file join [file dirname [file normalize [info script]]] meas.tcl]

set usage "usage: tclsh meas/iip3.tcl FILE PIN_DBM T1 T2 F1 F2"
if {[llength $argv] != 6} {
    puts stderr $usage
    exit 1
}
lassign $argv path pin_dbm t1 t2 f1 f2

# The lower of the two sides is taken, since either product can land on a neighbour channel.
try {
    set a1 [meas::tone $path $t1 $t2 $f1]
    set a2 [meas::tone $path $t1 $t2 $f2]
    set low [meas::tone $path $t1 $t2 [expr {2.0 * $f1 - $f2}]]
    set high [meas::tone $path $t1 $t2 [expr {2.0 * $f2 - $f1}]]
    set iip3 [expr {min([meas::iip3_dbm $pin_dbm $a1 $low], [meas::iip3_dbm $pin_dbm $a2 $high])}]
    set gain [meas::tone_gain_db $a1 $pin_dbm]
} on error message {
    puts stderr $message
    exit 1
}

puts "gain_tone_db = [format %.6g $gain]"
puts "im3_low_dbc = [format %.6g [expr {20.0 * log10($low / $a1)}]]"
puts "im3_high_dbc = [format %.6g [expr {20.0 * log10($high / $a2)}]]"
puts "iip3_dbm = [format %.6g $iip3]"
