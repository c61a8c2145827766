source [file join [file dirname [file dirname [file normalize [info script]]]] meas meas.tcl]

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root model deck.tcl]

foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_VDD} {
    if {![info exists env($name)] || $env($name) eq ""} {
        fail "$name is not set"
    }
}
set dir [file normalize $env(SIGNOFF_DIR)]
if {[catch {meas::number SIGNOFF_VDD $env(SIGNOFF_VDD)} vdd]} {
    fail $vdd
}

# LEVELS AND TIMES
# Two input levels put about 35 and 90 mV on rfout at tt, across the span of the -25 dBm reading over
# the corners. The first level holds 0.6 us, by which the pad is within 1% of a step at tt (pad_settle,
# 0.49 us in run S). The second step is 60% of its reading, and 0.5 us brings it as close. Each band runs on the
# fixed step of its read bench, read from the bench's deck, so the slope and the reading are taken alike.
set bands {
    lo {band_sel 1 ftone 0.95e9}
    hi {band_sel 0 ftone 2.0e9}
}
foreach band [dict keys $bands] {
    if {[catch {meas::fixed_step [file join $root benches read_$band.sp]} step]} {
        fail $step
    }
    dict set bands $band tstep $step
}
set levels {pin1 -29 pin2 -25}
set times {t1 0.12e-6 t2 0.72e-6 t3 1.22e-6}
set pad_window 50e-9
set tone_window 20e-9
set pedestal_window 100e-9

# DECKS

write_text [file join $dir top.spice] [top_cell [file join $root cells gailna.sp]]

set template [read_text [file join $root benches slope.sp]]
foreach include {header.spice cells.spice top.spice} {
    if {[string first ".include $include" $template] < 0} {
        fail "benches/slope.sp does not include $include"
    }
}
set template [string map [list \
    ".include header.spice" ".include $env(SIGNOFF_HEADER)" \
    ".include cells.spice" ".include $env(SIGNOFF_NETLIST)" \
    ".include top.spice" ".include [file join $dir top.spice]"] $template]

proc band_deck {band settings} {
    global dir template
    set lines {}
    dict for {key value} $settings {
        lappend lines ".param $key=$value" ".csparam $key=$value"
    }
    set split [string first \n $template]
    set deck [file join $dir slope_$band.sp]
    write_text $deck "[string range $template 0 $split][join $lines \n]\n[string range $template $split+1 end]"
    return $deck
}

# POINTS
# Port power is the tone at rfout into 50 ohm, the pad its mean at the end of each level.
# Both bands run at once, so the bench takes the time of the slower one.
set started {}
dict for {band setting} $bands {
    dict set started $band [spice_start [band_deck $band [dict merge [dict create vdd $vdd] $setting $levels $times]]]
}
set points {}
dict for {band setting} $bands {
    set folder [spice_finish [dict get $started $band] {pad.txt rfout.txt}]
    set frequency [dict get $setting ftone]
    set pad_file [file join $folder pad.txt]
    set tone_file [file join $folder rfout.txt]
    try {
        set start [dict get $times t1]
        set pad [meas::mean $pad_file [expr {$start - $pedestal_window}] $start]
        lappend points [list $frequency $vdd 0.0 $pad]
        foreach end [list [dict get $times t2] [dict get $times t3]] {
            set pad [meas::mean $pad_file [expr {$end - $pad_window}] $end]
            set tone [meas::tone $tone_file [expr {$end - $tone_window}] $end $frequency]
            lappend points [list $frequency $vdd [expr {$tone * $tone / 100.0}] $pad]
        }
    } on error message {
        fail "$band band: $message"
    }
}

set rows [list "freq_hz vdd power_w pad_v"]
foreach point $points {
    lassign $point frequency supply power pad
    lappend rows [format "%.6g %.6g %.6e %.8f" $frequency $supply $power $pad]
}
write_text [file join $dir points.txt] [join $rows \n]\n

# FIT AGAINST THE PUBLISHED VALUES
if {[catch {exec [info nameofexecutable] [file join $root meas slope.tcl] check \
        [file join $dir points.txt] [file join $root benches slope.inc]} result]} {
    fail $result
}
puts $result
