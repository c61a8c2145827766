source [file join [file dirname [file normalize [info script]]] meas.tcl]

if {[llength $argv] != 4} {
    puts stderr "usage: tclsh meas/sp.tcl FILE FLO FHI FC"
    exit 1
}

if {[catch {meas::sp_figures {*}$argv} figures]} {
    puts stderr $figures
    exit 1
}
foreach name {s21_min_db s11_max_db s22_max_db s21_centre_db zin_re_ohm zin_im_ohm mu_min} {
    puts "$name = [format %.6g [dict get $figures $name]]"
}
