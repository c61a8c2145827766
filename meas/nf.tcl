source [file join [file dirname [file normalize [info script]]] meas.tcl]

if {[llength $argv] < 3 || [llength $argv] > 4} {
    puts stderr "usage: tclsh meas/nf.tcl NOISE_FILE AC_FILE RS ?FREQ?"
    exit 1
}

if {[catch {meas::nf_db {*}$argv} nf]} {
    puts stderr $nf
    exit 1
}
puts "nf_db = [format %.6g $nf]"
