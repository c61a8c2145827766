source [file join [file dirname [file normalize [info script]]] meas.tcl]

set usage "usage: tclsh meas/read.tcl DIR FREQ OFF_T1 OFF_T2 PAD_T1 PAD_T2 TONE_T1 TONE_T2 PIN_DBM VDD SLOPE_FILE"
if {[llength $argv] != 11} {
    puts stderr $usage
    exit 1
}
lassign $argv dir freq off_t1 off_t2 pad_t1 pad_t2 tone_t1 tone_t2 pin_dbm vdd slope_file

# One reading against the published pedestal, as the specification converts it, and two readings
# with the pad's own level without the tone in place of the pedestal.
try {
    set slope [meas::read_slope $slope_file]
    set s21 [meas::ac_gain_db [file join $dir ac.txt] $freq]
    set pad_off [meas::mean [file join $dir pad.txt] $off_t1 $off_t2]
    set pad [meas::mean [file join $dir pad.txt] $pad_t1 $pad_t2]
    set gain_read [meas::read_gain_db $pad $vdd [dict get $slope S] [dict get $slope k] $pin_dbm]
    set gain_two [meas::two_read_gain_db $pad $pad_off [dict get $slope S] $pin_dbm]
    set tone [meas::tone [file join $dir rfout.txt] $tone_t1 $tone_t2 $freq]
    set gain_tran [meas::tone_gain_db $tone $pin_dbm]
} on error message {
    puts stderr $message
    exit 1
}

puts "s21_db = [format %.6g $s21]"
puts "pad_v = [format %.6g $pad]"
puts "pad_off_v = [format %.6g $pad_off]"
puts "gain_read_db = [format %.6g $gain_read]"
puts "gain_two_db = [format %.6g $gain_two]"
puts "gain_tran_db = [format %.6g $gain_tran]"
puts "err_db = [format %.6g [expr {abs($gain_read - $s21)}]]"
puts "err_two_db = [format %.6g [expr {abs($gain_two - $s21)}]]"
