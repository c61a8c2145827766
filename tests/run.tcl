package require tcltest 2.5
package require math::complexnumbers

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
source [file join $root meas meas.tcl]

tcltest::configure -verbose {pass body error}

# SCRATCH FOLDER

set temporary [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}]
set scratch [file join $temporary gailna_meas_[pid]_[clock clicks]]
file mkdir $scratch
set channel [open [file join $scratch .spiceinit] w]
puts $channel "set num_threads=1"
close $channel

# HELPERS

proc case {name} {
    file join $::cases $name
}

proc scratch {name} {
    file join $::scratch $name
}

proc write_file {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

proc read_file {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Run a deck from tests/cases in the scratch folder and check that it wrote its outputs.
proc spice {deck outputs} {
    foreach output $outputs {
        file delete [scratch $output]
    }
    set here [pwd]
    cd $::scratch
    try {
        set status [catch {exec ngspice -b [case $deck] 2>@1} log]
    } finally {
        cd $here
    }
    if {$status} {
        error "ngspice failed on $deck: $log"
    }
    if {[regexp -nocase -line {^.*error.*$} $log line]} {
        error "ngspice reported on $deck: $line"
    }
    foreach output $outputs {
        if {![file isfile [scratch $output]]} {
            error "ngspice wrote no $output from $deck"
        }
    }
}

proc rc_table {} {
    if {![info exists ::rc_done]} {
        spice rc_sp.sp rc_sp.out
        set ::rc_done 1
    }
    scratch rc_sp.out
}

# Run a command script, giving its exit code, its output and its error text.
proc command {script args} {
    set output [scratch stdout.txt]
    set errors [scratch stderr.txt]
    set code 0
    if {[catch {exec [info nameofexecutable] [file join $::root meas $script] {*}$args > $output 2> $errors} message options]} {
        set status [dict get $options -errorcode]
        if {[lindex $status 0] ne "CHILDSTATUS"} {
            error "$script did not run: $message"
        }
        set code [lindex $status 2]
    }
    list $code [string trim [read_file $output]] [string trim [read_file $errors]]
}

proc figures_of {text} {
    set figures {}
    foreach line [split [string trim $text] \n] {
        if {![regexp {^(\w+) = (\S+)$} $line -> name value]} {
            error "unparsed output line \"$line\""
        }
        dict set figures $name $value
    }
    return $figures
}

proc miss {what value expected tolerance} {
    if {![string is double -strict $value] || abs($value - $expected) > $tolerance} {
        return [list "$what reads $value, expected $expected within $tolerance"]
    }
    return {}
}

proc fails {script} {
    set code [catch {uplevel 1 $script} message]
    if {$code != 1} {
        return "no failure, result \"$message\""
    }
    if {$message eq ""} {
        return "failure without a message"
    }
    return failed
}

# RC CLOSED FORM

namespace eval closed {
    namespace import ::math::complexnumbers::*

    variable r1 100.0
    variable c1 1e-12
    variable r2 10.0
    variable z0 50.0

    # Series r1, shunt c1, series r2 as a cascade of ABCD matrices.
    proc parameters {f} {
        variable r1
        variable c1
        variable r2
        variable z0
        set y [complex 0.0 [expr {2.0 * acos(-1.0) * $f * $c1}]]
        set one [complex 1.0 0.0]
        set a [+ $one [* [complex $r1 0] $y]]
        set b [+ [complex [expr {$r1 + $r2}] 0] [* [complex [expr {$r1 * $r2}] 0] $y]]
        set c $y
        set d [+ $one [* [complex $r2 0] $y]]
        set b_z0 [/ $b [complex $z0 0]]
        set c_z0 [* $c [complex $z0 0]]
        set delta [+ [+ $a $b_z0] [+ $c_z0 $d]]
        set s11 [/ [- [+ $a $b_z0] [+ $c_z0 $d]] $delta]
        set s21 [/ [complex 2.0 0] $delta]
        set s12 [/ [* [complex 2.0 0] [- [* $a $d] [* $b $c]]] $delta]
        set s22 [/ [- [+ $b_z0 $d] [+ $a $c_z0]] $delta]
        set zin [+ [complex $r1 0] [/ $one [+ $y [/ $one [complex [expr {$r2 + $z0}] 0]]]]]
        dict create s11 $s11 s21 $s21 s12 $s12 s22 $s22 zin $zin
    }

    proc db {f name} {
        expr {20.0 * log10([mod [dict get [parameters $f] $name]])}
    }

    proc zin {f part} {
        $part [dict get [parameters $f] zin]
    }

    proc mu {f} {
        set p [parameters $f]
        dict with p {}
        set delta [- [* $s11 $s22] [* $s12 $s21]]
        set denominator [expr {[mod [- $s22 [* [conj $s11] $delta]]] + [mod [* $s12 $s21]]}]
        expr {(1.0 - [mod $s11] ** 2) / $denominator}
    }
}

set check_frequencies {0.5e9 1e9 2e9 3e9}
set sweep {}
for {set i 0} {$i < 26} {incr i} {
    lappend sweep [expr {0.5e9 + 0.1e9 * $i}]
}

# S-PARAMETERS

tcltest::test sp-1 {RC network against its closed form at single frequencies} -body {
    set misses {}
    foreach f $check_frequencies {
        set figures [meas::sp_figures [rc_table] $f $f $f]
        lappend misses {*}[miss "S21 at $f" [dict get $figures s21_min_db] [closed::db $f s21] 0.01]
        lappend misses {*}[miss "S21 centre at $f" [dict get $figures s21_centre_db] [closed::db $f s21] 0.01]
        lappend misses {*}[miss "S11 at $f" [dict get $figures s11_max_db] [closed::db $f s11] 0.01]
        lappend misses {*}[miss "S22 at $f" [dict get $figures s22_max_db] [closed::db $f s22] 0.01]
        lappend misses {*}[miss "Re Zin at $f" [dict get $figures zin_re_ohm] [closed::zin $f real] 0.1]
        lappend misses {*}[miss "Im Zin at $f" [dict get $figures zin_im_ohm] [closed::zin $f imag] 0.1]
    }
    set misses
} -result {}

tcltest::test sp-2 {Rollett mu over the sweep against its formula} -body {
    set lowest {}
    foreach f $sweep {
        set mu [closed::mu $f]
        if {$lowest eq "" || $mu < $lowest} {
            set lowest $mu
        }
    }
    set figures [meas::sp_figures [rc_table] 1e9 2e9 1.5e9]
    miss mu_min [dict get $figures mu_min] $lowest [expr {1e-4 * $lowest}]
} -result {}

# Closed-form extreme over the sweep rows from first to last.
proc closed_extreme {pick name first last} {
    set extreme {}
    foreach f $::sweep {
        if {$f >= $first * (1 - 1e-9) && $f <= $last * (1 + 1e-9)} {
            set level [closed::db $f $name]
            if {$extreme eq "" || ($pick eq "min" ? $level < $extreme : $level > $extreme)} {
                set extreme $level
            }
        }
    }
    return $extreme
}

# Edges just inside a row keep that row, edges between rows drop the outer ones.
tcltest::test sp-3 {band extremes and edge tolerance} -body {
    set misses {}
    foreach {flo fhi first last} [list \
        [expr {1e9 * (1 + 5e-7)}] [expr {2e9 * (1 - 5e-7)}] 1e9 2e9 \
        1.01e9 1.99e9 1.1e9 1.9e9 \
        0.5e9 3e9 0.5e9 3e9] {
        set figures [meas::sp_figures [rc_table] $flo $fhi 1.5e9]
        lappend misses {*}[miss "S21 minimum $flo to $fhi" [dict get $figures s21_min_db] \
            [closed_extreme min s21 $first $last] 0.01]
        lappend misses {*}[miss "S11 maximum $flo to $fhi" [dict get $figures s11_max_db] \
            [closed_extreme max s11 $first $last] 0.01]
        lappend misses {*}[miss "S22 maximum $flo to $fhi" [dict get $figures s22_max_db] \
            [closed_extreme max s22 $first $last] 0.01]
    }
    set misses
} -result {}

tcltest::test sp-4 {centre between rows is interpolated} -body {
    set figures [meas::sp_figures [rc_table] 1e9 2e9 1.05e9]
    set s21 [expr {0.5 * ([closed::db 1e9 s21] + [closed::db 1.1e9 s21])}]
    set zin [expr {0.5 * ([closed::zin 1e9 real] + [closed::zin 1.1e9 real])}]
    concat [miss "S21 centre" [dict get $figures s21_centre_db] $s21 0.01] \
        [miss "Re Zin" [dict get $figures zin_re_ohm] $zin 0.1]
} -result {}

tcltest::test sp-5 {an S11 and S21 swap is caught} -body {
    set misses {}
    foreach f $check_frequencies {
        set gap [expr {abs([closed::db $f s11] - [closed::db $f s21])}]
        if {$gap < 0.5} {
            lappend misses "closed-form S11 and S21 only $gap dB apart at $f"
        }
    }

    set swapped {}
    foreach row [meas::read_table [rc_table]] {
        lappend swapped [join [concat [lrange $row 3 5] [lrange $row 0 2] [lrange $row 6 end]]]
    }
    write_file [scratch rc_sp_swapped.out] [join $swapped \n]\n
    set caught 0
    foreach f $check_frequencies {
        set figures [meas::sp_figures [scratch rc_sp_swapped.out] $f $f $f]
        if {[miss S21 [dict get $figures s21_min_db] [closed::db $f s21] 0.01] ne ""} {
            incr caught
        }
    }
    if {$caught != [llength $check_frequencies]} {
        lappend misses "swap caught at $caught of [llength $check_frequencies] frequencies"
    }
    set misses
} -result {}

tcltest::test sp-6 {centre outside the sweep fails} -body {
    meas::sp_figures [rc_table] 1e9 2e9 3.5e9
} -returnCodes error -match glob -result {*outside the sweep*}

tcltest::test sp-7 {band without rows fails} -body {
    meas::sp_figures [rc_table] 1.01e9 1.09e9 1.05e9
} -returnCodes error -match glob -result {*no row lies in the band*}

# NOISE FIGURE

tcltest::test nf-1 {matched 3 dB pad at 85 C reads 3.49 dB} -body {
    spice pad3db.sp {pad3db_noise.out pad3db_ac.out}
    set nf [meas::nf_db [scratch pad3db_noise.out] [scratch pad3db_ac.out] 50]
    concat [miss "NF" $nf 3.49 0.005] \
        [miss "NF against 1 + T/290" $nf [expr {10 * log10(1 + 358.15 / 290)}] 0.005]
} -result {}

tcltest::test nf-2 {matched 3 dB pad at 27 C reads 3.08 dB at each frequency} -body {
    spice pad3db_27c.sp {pad3db_27c_noise.out pad3db_27c_ac.out}
    set misses {}
    foreach f {0.5e9 1e9 1.5e9} {
        set nf [meas::nf_db [scratch pad3db_27c_noise.out] [scratch pad3db_27c_ac.out] 50 $f]
        lappend misses {*}[miss "NF at $f" $nf [expr {10 * log10(1 + 300.15 / 290)}] 0.005]
    }
    set misses
} -result {}

tcltest::test nf-3 {stored 27 C pad copies read 3.08 dB} -body {
    miss NF [meas::nf_db [case pad3db_27c_noise.txt] [case pad3db_27c_ac.txt] 50 1e9] 3.0856 0.005
} -result {}

tcltest::test nf-4 {several rows without a frequency fail} -body {
    meas::nf_db [case pad3db_27c_noise.txt] [case pad3db_27c_ac.txt] 50
} -returnCodes error -match glob -result {*3 rows where one is expected*}

tcltest::test nf-5 {a frequency missing from the files fails} -body {
    meas::nf_db [case pad3db_27c_noise.txt] [case pad3db_27c_ac.txt] 50 2e9
} -returnCodes error -match glob -result {*pad3db_27c_noise.txt: no row at * Hz}

tcltest::test nf-6 {single rows at different frequencies fail} -body {
    write_file [scratch noise_1g.out] " 1.00000000e+09  3.21870181e-10 \n"
    write_file [scratch ac_2g.out] " 2.00000000e+09  3.53553391e-01  0.00000000e+00 \n"
    meas::nf_db [scratch noise_1g.out] [scratch ac_2g.out] 50
} -returnCodes error -match glob -result {*noise_1g.out is at 1000000000.0 Hz but*}

# TONE AND MEAN

proc write_tone_file {path} {
    set pi [expr {acos(-1.0)}]
    set rows {}
    set t 0.0
    set n 0
    while {$t <= 25e-9} {
        set v [expr {0.03 * sin(2 * $pi * 2e9 * $t) + 0.01 * cos(2 * $pi * 0.95e9 * $t) + 0.2}]
        lappend rows [format " %.8e  %.8e " $t $v]
        set t [expr {$t + 10e-12 * (1.0 + 0.6 * sin(0.37 * $n))}]
        incr n
    }
    write_file $path [join $rows \n]\n
}

# 20 ns holds 40 periods at 2 GHz and 19 at 0.95 GHz, and neither end falls on a sample.
set window_start 2.3037e-9
set window_end [expr {$window_start + 20e-9}]

tcltest::test tone-1 {2 GHz component reads 0.03} -setup {
    write_tone_file [scratch tone.out]
} -body {
    miss "2 GHz amplitude" [meas::tone [scratch tone.out] $window_start $window_end 2e9] 0.03 0.0003
} -result {}

tcltest::test tone-2 {0.95 GHz component reads 0.01} -body {
    miss "0.95 GHz amplitude" [meas::tone [scratch tone.out] $window_start $window_end 0.95e9] 0.01 0.0001
} -result {}

tcltest::test tone-3 {mean reads 0.2} -body {
    miss mean [meas::mean [scratch tone.out] $window_start $window_end] 0.2 0.0001
} -result {}

tcltest::test tone-4 {window outside the data fails} -body {
    meas::tone [scratch tone.out] 10e-9 30e-9 2e9
} -returnCodes error -match glob -result {*lies outside the data*}

tcltest::test tone-5 {mean over a window outside the data fails} -body {
    meas::mean [scratch tone.out] -1e-9 5e-9
} -returnCodes error -match glob -result {*lies outside the data*}

tcltest::test tone-6 {fewer than 8 samples per period fails} -body {
    meas::tone [scratch tone.out] $window_start $window_end 20e9
} -returnCodes error -match glob -result {*longer than 1/8 of the period*}

# SLOPE FIT

proc detector_points {slope} {
    set points {}
    foreach vdd {1.08 1.32} {
        foreach power {0.0 2e-5 5e-5 1e-4} {
            lappend points [list $vdd $power [expr {0.17 * $vdd + $slope * $power}]]
        }
    }
    return $points
}

tcltest::test step-1 {the fixed step of a deck reads 30.5 ps and 0.5 ns} -body {
    concat [miss ps [meas::fixed_step [case step_fixed_ps.sp]] 30.5e-12 1e-16] \
        [miss ns [meas::fixed_step [case step_fixed_ns.sp]] 0.5e-9 1e-16]
} -result {}

tcltest::test step-2 {a deck without one fixed step, a garbled step or no deck fails} -body {
    lmap name {step_uic.sp step_two.sp step_garbled.sp no_such_deck.sp} {
        fails {meas::fixed_step [case $name]}
    }
} -result {failed failed failed failed}

tcltest::test slope-1 {fit returns S 900 and k 0.17} -body {
    set fit [meas::slope_fit [detector_points 900.0]]
    concat [miss S [dict get $fit S] 900.0 1e-6] [miss k [dict get $fit k] 0.17 1e-9] \
        [miss rms [dict get $fit rms] 0.0 1e-9]
} -result {}

tcltest::test slope-2 {negative slope fails} -body {
    meas::slope_fit [detector_points -900.0]
} -returnCodes error -match glob -result {*must rise with power*}

tcltest::test slope-3 {two points fail} -body {
    meas::slope_fit [lrange [detector_points 900.0] 0 1]
} -returnCodes error -match glob -result {*at least 3 points*}

tcltest::test slope-4 {equal powers fail} -body {
    meas::slope_fit {{1.08 5e-5 0.2286} {1.2 5e-5 0.249} {1.32 5e-5 0.2694}}
} -returnCodes error -match glob -result {*singular*}

tcltest::test slope-5 {points file gives frequency, vdd, power and pad in order} -body {
    set points [meas::read_points [case slope_points.txt]]
    list [llength $points] [lindex $points 0] [lindex $points end]
} -result {8 {950000000.0 1.08 0.0 0.1836} {2000000000.0 1.32 0.0001 0.3144}}

tcltest::test slope-6 {points file without its title, with a word or with three columns fails} -body {
    lmap name {slope_points_untitled.txt slope_points_abc.txt slope_points_three_columns.txt missing.txt} {
        fails {meas::read_points [case $name]}
    }
} -result {failed failed failed failed}

tcltest::test slope-7 {published error is a magnitude against the fit} -body {
    set fit {S 900.0 k 0.17 rms 0.0}
    list [dict map {key value} [meas::slope_errors $fit {S 918.0 k 0.1666}] {format %.3f $value}] \
        [dict map {key value} [meas::slope_errors $fit {S 882.0 k 0.1734}] {format %.3f $value}]
} -result {{S 2.000 k 2.000} {S 2.000 k 2.000}}

# WORST BAND

tcltest::test worst-1 {high band lowest, both orders} -body {
    list [meas::worst_band {lo 12.0 hi 9.5}] [meas::worst_band {hi 9.5 lo 12.0}]
} -result {{hi 9.5} {hi 9.5}}

tcltest::test worst-2 {low band lowest, both orders} -body {
    list [meas::worst_band {lo 9.0 hi 11.0}] [meas::worst_band {hi 11.0 lo 9.0}]
} -result {{lo 9.0} {lo 9.0}}

tcltest::test worst-3 {empty dict fails} -body {
    meas::worst_band {}
} -returnCodes error -match glob -result {*at least one band*}

tcltest::test worst-4 {non-numeric gain fails} -body {
    meas::worst_band {lo 9.0 hi abc}
} -returnCodes error -match glob -result {*not a number*}

# WHOLE-CIRCUIT BURSTS

set func_windows {
    up 2.0e9 8.03e-6 8.05e-6
    lo 0.95e9 12.13e-6 12.15e-6
    back 2.0e9 18.23e-6 18.25e-6
}

# Only the read windows and 1 ns either side are written, each tone with a second harmonic and a DC level.
proc write_bursts {path amplitudes} {
    set pi [expr {acos(-1.0)}]
    set channel [open $path w]
    foreach {name freq t1 t2} $::func_windows amplitude $amplitudes {
        set start [expr {$t1 - 1e-9}]
        set count [expr {int(round(($t2 - $t1 + 2e-9) / 10e-12))}]
        for {set i 0} {$i <= $count} {incr i} {
            set t [expr {$start + $i * 10e-12}]
            set v [expr {$amplitude * sin(2 * $pi * $freq * $t + 0.3) + 0.1 * $amplitude * sin(4 * $pi * $freq * $t) + 0.02}]
            puts $channel [format " %.10e  %.8e " $t $v]
        }
    }
    close $channel
}

proc func_run {path} {
    lassign [command func.tcl $path -30 {*}$::func_windows] code output errors
    if {$code != 0} {
        return [list $code $errors]
    }
    set figures [figures_of $output]
    list $code [dict keys $figures] [dict get $figures worst_burst] [format %.3f [dict get $figures gain_db]]
}

# From -30 dBm the EMF is 20 mV, so an amplitude A at the load reads 20 log10(100 A) dB.
tcltest::test func-1 {burst gains against hand values} -body {
    write_bursts [scratch bursts.txt] {0.05 0.1 0.03}
    lassign [command func.tcl [scratch bursts.txt] -30 {*}$::func_windows] code output errors
    set printed [figures_of $output]
    concat $code [list $errors] [dict keys $printed] \
        [miss gain_up_db [dict get $printed gain_up_db] 13.9794 0.01] \
        [miss gain_lo_db [dict get $printed gain_lo_db] 20.0 0.01] \
        [miss gain_back_db [dict get $printed gain_back_db] 9.5424 0.01]
} -result {0 {} gain_up_db gain_lo_db gain_back_db worst_burst gain_db}

tcltest::test func-2 {worst burst first, middle and last} -body {
    set results {}
    foreach amplitudes {{0.03 0.1 0.05} {0.05 0.03 0.1} {0.05 0.1 0.03}} {
        write_bursts [scratch bursts.txt] $amplitudes
        lappend results [func_run [scratch bursts.txt]]
    }
    set results
} -result [list \
    {0 {gain_up_db gain_lo_db gain_back_db worst_burst gain_db} 1 9.542} \
    {0 {gain_up_db gain_lo_db gain_back_db worst_burst gain_db} 2 9.542} \
    {0 {gain_up_db gain_lo_db gain_back_db worst_burst gain_db} 3 9.542}]

tcltest::test func-3 {a burst read at the other band's tone reads far below its gain} -body {
    write_bursts [scratch bursts.txt] {0.05 0.1 0.05}
    lassign [command func.tcl [scratch bursts.txt] -30 up 0.95e9 8.03e-6 8.05e-6 lo 0.95e9 12.13e-6 12.15e-6] \
        code output errors
    expr {$code == 0 && [dict get [figures_of $output] gain_up_db] < 0.0}
} -result 1

tcltest::test func-4 {missing, garbled and short files exit 1} -body {
    write_bursts [scratch bursts.txt] {0.05 0.1 0.03}
    set channel [open [scratch bursts.txt] r]
    set rows [split [string trim [read $channel]] \n]
    close $channel
    write_file [scratch bursts_short.txt] [join [lrange $rows 0 end-300] \n]\n
    lmap path [list [case missing.txt] [case func_rfout_abc.txt] [scratch bursts_short.txt]] {
        lassign [command func.tcl $path -30 {*}$::func_windows] code output errors
        list $code [expr {$errors ne ""}] $output
    }
} -result {{1 1 {}} {1 1 {}} {1 1 {}}}

tcltest::test func-5 {bad arguments exit 1} -body {
    write_bursts [scratch bursts.txt] {0.05 0.1 0.03}
    set path [scratch bursts.txt]
    lmap arguments [list \
        [list $path -30] \
        [list $path -30 up 2.0e9 8.03e-6] \
        [list $path -30 up 2.0e9 8.03e-6 8.05e-6 lo] \
        [list $path -30 up 2.0e9 8.03e-6 8.05e-6 up 2.0e9 18.23e-6 18.25e-6] \
        [list $path -30 Up 2.0e9 8.03e-6 8.05e-6] \
        [list $path -30 up 2.0e9 8.05e-6 8.03e-6] \
        [list $path abc up 2.0e9 8.03e-6 8.05e-6]] {
        lassign [command func.tcl {*}$arguments] code output errors
        list $code [expr {$errors ne ""}] $output
    }
} -result [lrepeat 7 {1 1 {}}]

# LINEARITY

tcltest::test iip3-1 {-30 dBm with 40 dB between the tones reads -10 dBm} -body {
    miss IIP3 [meas::iip3_dbm -30 0.1 0.001] -10.0 1e-9
} -result {}

tcltest::test iip3-2 {-30 dBm with 80 dB between the tones reads +10 dBm} -body {
    miss IIP3 [meas::iip3_dbm -30 0.1 1e-5] 10.0 1e-9
} -result {}

tcltest::test iip3-3 {third-order product above the fundamental fails} -body {
    meas::iip3_dbm -30 0.001 0.1
} -returnCodes error -match glob -result {*fundamental above*}

tcltest::test iip3-4 {zero third-order product fails} -body {
    meas::iip3_dbm -30 0.1 0
} -returnCodes error -match glob -result {*fundamental above*}

# MISSING AND GARBLED FILES

tcltest::test bad-1 {read_table fails on missing, garbled, short, empty and nan} -body {
    set results {}
    foreach name {missing.txt rc_sp_abc.txt rc_sp_short.txt empty.txt rc_sp_nan.txt} {
        catch {meas::read_table [case $name]} message
        lappend results $message
    }
    join $results \n
} -match glob -result [join [list \
    "*missing.txt: no such file" \
    "*rc_sp_abc.txt: line 5: \"abc\" is not a number" \
    "*rc_sp_short.txt: line 10: 11 columns where line 1 has 12" \
    "*empty.txt: empty file" \
    "*rc_sp_nan.txt: line 3: \"nan\" is not a number"] \n]

tcltest::test bad-2 {sp_figures fails on missing, garbled and short files} -body {
    lmap name {missing.txt rc_sp_abc.txt rc_sp_short.txt} {
        fails {meas::sp_figures [case $name] 1e9 2e9 1.5e9}
    }
} -result {failed failed failed}

tcltest::test bad-3 {nf_db fails on missing, garbled and short files} -body {
    list \
        [fails {meas::nf_db [case missing.txt] [case pad3db_27c_ac.txt] 50 1e9}] \
        [fails {meas::nf_db [case pad3db_27c_noise_abc.txt] [case pad3db_27c_ac.txt] 50 1e9}] \
        [fails {meas::nf_db [case pad3db_27c_noise.txt] [case pad3db_27c_ac_short.txt] 50 1e9}]
} -result {failed failed failed}

# COMMAND SCRIPTS

tcltest::test command-1 {sp.tcl prints the figures of sp_figures} -body {
    lassign [command sp.tcl [case rc_sp.txt] 0.85e9 1.05e9 0.95e9] code output errors
    set printed [figures_of $output]
    set expected [meas::sp_figures [case rc_sp.txt] 0.85e9 1.05e9 0.95e9]
    set misses [list $code $errors [dict keys $printed]]
    dict for {name value} $expected {
        lappend misses {*}[miss $name [dict get $printed $name] $value [expr {1e-5 * abs($value)}]]
    }
    set misses
} -result {0 {} {s21_min_db s11_max_db s22_max_db s21_centre_db zin_re_ohm zin_im_ohm mu_min}}

tcltest::test command-2 {nf.tcl prints nf_db} -body {
    lassign [command nf.tcl [case pad3db_27c_noise.txt] [case pad3db_27c_ac.txt] 50 1e9] code output errors
    set printed [figures_of $output]
    concat $code [list $errors] [dict keys $printed] [miss nf_db [dict get $printed nf_db] 3.0856 0.005]
} -result {0 {} nf_db}

tcltest::test command-3 {slope.tcl writes the include and prints the fit} -body {
    file delete [scratch det_slope.inc]
    lassign [command slope.tcl [case slope_points.txt] [scratch det_slope.inc]] code output errors
    set printed [figures_of $output]
    set include [split [string trim [read_file [scratch det_slope.inc]]] \n]
    concat $code [list $errors] [dict keys $printed] \
        [miss det_slope [dict get $printed det_slope] 900 1e-3] \
        [miss det_k [dict get $printed det_k] 0.17 1e-6] \
        [miss fit_rms_mv [dict get $printed fit_rms_mv] 0 1e-6] \
        [list [lindex $include 0]] [list [lindex $include 1]]
} -result {0 {} det_slope det_k fit_rms_mv {* generated by meas/slope.tcl from make slope, do not edit} {.param det_slope=900 det_k=0.17}}

tcltest::test command-4 {sp.tcl exits 1 on missing, garbled and short files} -body {
    lmap name {missing.txt rc_sp_abc.txt rc_sp_short.txt} {
        lassign [command sp.tcl [case $name] 1e9 2e9 1.5e9] code output errors
        list $code [expr {$errors ne ""}] $output
    }
} -result {{1 1 {}} {1 1 {}} {1 1 {}}}

tcltest::test command-5 {nf.tcl exits 1 on missing, garbled and short files} -body {
    set results {}
    foreach pair {
        {missing.txt pad3db_27c_ac.txt}
        {pad3db_27c_noise_abc.txt pad3db_27c_ac.txt}
        {pad3db_27c_noise.txt pad3db_27c_ac_short.txt}
    } {
        lassign $pair noise ac
        lassign [command nf.tcl [case $noise] [case $ac] 50 1e9] code output errors
        lappend results [list $code [expr {$errors ne ""}] $output]
    }
    set results
} -result {{1 1 {}} {1 1 {}} {1 1 {}}}

tcltest::test command-6 {slope.tcl exits 1 and writes nothing on bad points} -body {
    lmap name {missing.txt slope_points_negative.txt slope_points_two.txt rc_sp_abc.txt
               slope_points_untitled.txt slope_points_abc.txt slope_points_three_columns.txt empty.txt} {
        file delete [scratch det_slope.inc]
        lassign [command slope.tcl [case $name] [scratch det_slope.inc]] code output errors
        list $code [expr {$errors ne ""}] $output [file exists [scratch det_slope.inc]]
    }
} -result [lrepeat 8 {1 1 {} 0}]

# Published values 1% above and below the fit of S 900 and k 0.17 read 1%, whichever side they lie.
tcltest::test command-7 {slope.tcl check prints the published values' error in percent} -body {
    set results {}
    foreach published {slope_published_high.inc slope_published_low.inc} {
        lassign [command slope.tcl check [case slope_points.txt] [case $published]] code output errors
        set printed [figures_of $output]
        lappend results $code [dict keys $printed] \
            [format %.3f [dict get $printed slope_err_pct]] [format %.3f [dict get $printed k_err_pct]]
    }
    set results
} -result {0 {det_slope det_k fit_rms_mv slope_err_pct k_err_pct} 1.000 0.000 0 {det_slope det_k fit_rms_mv slope_err_pct k_err_pct} 1.000 1.000}

tcltest::test command-8 {slope.tcl check exits 1 on bad points or a bad published file} -body {
    set results {}
    foreach {points published} {
        slope_points.txt missing.inc
        slope_points.txt slope_published_garbled.inc
        slope_points_negative.txt slope_published_high.inc
        slope_points_abc.txt slope_published_high.inc
    } {
        lassign [command slope.tcl check [case $points] [case $published]] code output errors
        lappend results [list $code [expr {$errors ne ""}] $output]
    }
    lassign [command slope.tcl check [case slope_points.txt]] code output errors
    lappend results [list $code [expr {$errors ne ""}] $output]
} -result [lrepeat 5 {1 1 {}}]

# TEST READ

# A pad 50 mV above a 0.204 V pedestal with S = 1000 V/W reads 50 uW, which from -25 dBm is 12.0 dB.
tcltest::test read-1 {gain read at the pad against a hand value} -body {
    format %.3f [meas::read_gain_db 0.254 1.2 1000.0 0.17 -25]
} -result 11.990

tcltest::test read-2 {a reading at or below the pedestal fails, and so does a negative slope} -body {
    list [catch {meas::read_gain_db 0.20 1.2 1000.0 0.17 -25}] \
        [catch {meas::read_gain_db 0.254 1.2 -1000.0 0.17 -25}]
} -result {1 1}

# A 0.1 V tone from a -25 dBm source (35.6 mV EMF) is a transducer gain of exactly 15 dB.
tcltest::test read-3 {tone gain against a hand value} -body {
    format %.2f [meas::tone_gain_db 0.1 -25]
} -result 15.00

tcltest::test read-4 {AC gain doubles the output over a 1 V EMF} -body {
    write_file [scratch ac_gain.txt] " 9.50000000e+08  3.00000000e-01 -4.00000000e-01 \n"
    list [format %.4f [meas::ac_gain_db [scratch ac_gain.txt] 0.95e9]] \
        [catch {meas::ac_gain_db [scratch ac_gain.txt] 2.0e9}]
} -result {0.0000 1}

tcltest::test read-5 {published slope file, and a file without the line} -body {
    write_file [scratch slope_good.inc] "* generated\n.param det_slope=950.5 det_k=0.171\n"
    write_file [scratch slope_bad.inc] "* generated\n.param det_k=0.171\n"
    list [meas::read_slope [scratch slope_good.inc]] [catch {meas::read_slope [scratch slope_bad.inc]}] \
        [catch {meas::read_slope [scratch no_such.inc]}]
} -result {{S 950.5 k 0.171} 1 1}

# SETTLING

# Exponential approach from from_value to to_value with time constant tau, starting at t0, on a 10 ns grid.
proc approach {t0 t1 from_value to_value tau} {
    set times {}
    set values {}
    for {set t $t0} {$t <= $t1 + 1e-15} {set t [expr {$t + 10e-9}]} {
        lappend times $t
        lappend values [expr {$to_value + ($from_value - $to_value) * exp(-($t - $t0) / $tau)}]
    }
    list $times $values
}

# To 1% of the final value, a rise from zero takes tau ln 100 and a fall from twice the final value the same.
tcltest::test settle-1 {rising and falling exponentials settle at tau ln 100} -body {
    lassign [approach 1e-6 21e-6 0.0 1e-3 1e-6] times values
    set rising [meas::settle_time $times $values 1e-6 21e-6 0.01]
    lassign [approach 1e-6 21e-6 2e-3 1e-3 0.5e-6] times values
    set falling [meas::settle_time $times $values 1e-6 21e-6 0.01]
    concat [miss rising [expr {1e6 * $rising}] 4.6052 0.005] [miss falling [expr {1e6 * $falling}] 2.3026 0.005]
} -result {}

# A ring that leaves the band once more at 8 us is taken there, not at the first entry.
tcltest::test settle-2 {the last exit from the band counts} -body {
    lassign [approach 0.0 20e-6 0.0 1e-3 0.5e-6] times values
    set values [lmap t $times v $values {expr {$t >= 7.5e-6 && $t <= 8e-6 ? $v * 1.02 : $v}}]
    miss settle [expr {1e6 * [meas::settle_time $times $values 0.0 20e-6 0.01]}] 8.0 0.011
} -result {}

tcltest::test settle-3 {a slow approach and a drifting tail fail} -body {
    lassign [approach 0.0 20e-6 0.0 1e-3 5e-6] times values
    set slow [fails {meas::settle_time $times $values 0.0 20e-6 0.01}]
    lassign [approach 0.0 20e-6 0.0 1e-3 0.5e-6] times values
    set values [lmap t $times v $values {expr {$v * (1.0 + 0.006 * $t / 20e-6)}}]
    set drift [fails {meas::settle_time $times $values 0.0 20e-6 0.01}]
    set outside [fails {meas::settle_time $times $values 0.0 30e-6 0.01}]
    list $slow $drift $outside
} -result {failed failed failed}

# Each window gives the core current and vcas their own exponential approach, and the band and mid
# pins their levels in volts. Each window holds its end sample, so the pins change just after the
# boundary, as in the deck.
proc write_settle {path windows} {
    set channel [open $path w]
    lassign $windows t0 t1 core_from core_to core_tau vcas_from vcas_to vcas_tau band mid
    puts $channel [format " %.10e  %.8e  %.10e  %.8e  %.10e  %.8e  %.10e  %.8e " \
        $t0 $core_from $t0 $vcas_from $t0 $band $t0 $mid]
    foreach {t0 t1 core_from core_to core_tau vcas_from vcas_to vcas_tau band mid} $windows {
        lassign [approach $t0 $t1 $core_from $core_to $core_tau] times core
        lassign [approach $t0 $t1 $vcas_from $vcas_to $vcas_tau] times vcas
        foreach t [lrange $times 1 end] i [lrange $core 1 end] v [lrange $vcas 1 end] {
            puts $channel [format " %.10e  %.8e  %.10e  %.8e  %.10e  %.8e  %.10e  %.8e " \
                $t $i $t $v $t $band $t $mid]
        }
    }
    close $channel
}

# Power-up in the low band, then low to high, high to middle, middle to low, low to middle, middle to
# high and high to low. Core current and vcas take turns at being the slower one.
set settle_windows {
    1e-6   21e-6  0.0    6e-3   1.0e-6 0.0  1.0  0.5e-6 1.2 0.0
    21e-6  41e-6  6e-3   0.6e-3 0.3e-6 1.0  0.77 1.0e-6 0.0 0.0
    41e-6  61e-6  0.6e-3 3.5e-3 0.5e-6 0.77 0.87 0.8e-6 0.0 1.2
    61e-6  81e-6  3.5e-3 6e-3   0.4e-6 0.87 1.0  1.5e-6 1.2 0.0
    81e-6  101e-6 6e-3   3.5e-3 0.6e-6 1.0  0.87 0.2e-6 1.2 1.2
    101e-6 121e-6 3.5e-3 0.6e-3 0.7e-6 0.87 0.77 2.0e-6 0.0 0.0
    121e-6 141e-6 0.6e-3 6e-3   0.9e-6 0.77 1.0  0.3e-6 1.2 0.0
}
set settle_edges {1e-6 21e-6 41e-6 61e-6 81e-6 101e-6 121e-6 141e-6}

# An approach from a to b reaches 1% of b after tau ln(|a - b| / 0.01 |b|); each window reads the later one.
proc settle_expected {from_value to_value tau} {
    expr {1e6 * $tau * log(abs($from_value - $to_value) / (0.01 * abs($to_value)))}
}

tcltest::test settle-4 {settle.tcl names each window by its modes and takes the later of core current and vcas} -body {
    write_settle [scratch core.txt] $::settle_windows
    lassign [command settle.tcl [scratch core.txt] 1.2 {*}$::settle_edges] code output errors
    set printed [figures_of $output]
    set misses {}
    foreach {name expected} [list \
        settle_up_lo_us [settle_expected 0.0 6e-3 1.0e-6] \
        settle_lo_to_hi_us [settle_expected 1.0 0.77 1.0e-6] \
        settle_hi_to_mid_us [settle_expected 0.6e-3 3.5e-3 0.5e-6] \
        settle_mid_to_lo_us [settle_expected 0.87 1.0 1.5e-6] \
        settle_lo_to_mid_us [settle_expected 6e-3 3.5e-3 0.6e-6] \
        settle_mid_to_hi_us [settle_expected 0.87 0.77 2.0e-6] \
        settle_hi_to_lo_us [settle_expected 0.6e-3 6e-3 0.9e-6]] {
        lappend misses {*}[miss $name [dict get $printed $name] $expected 0.01]
    }
    concat $code [list $errors] [dict keys $printed] $misses
} -result {0 {} settle_up_lo_us settle_lo_to_hi_us settle_hi_to_mid_us settle_mid_to_lo_us settle_lo_to_mid_us settle_mid_to_hi_us settle_hi_to_lo_us}

# The middle mode powers up with either band level, and a change of the band pin alone leaves it.
tcltest::test settle-5 {power-up in the middle mode with the band pin low} -body {
    set windows {
        1e-6  21e-6 0.0    3.5e-3 1.0e-6 0.0  0.87 0.5e-6 0.0 1.2
        21e-6 41e-6 3.5e-3 0.6e-3 0.3e-6 0.87 0.77 1.0e-6 0.0 0.0
    }
    write_settle [scratch core_mid.txt] $windows
    lassign [command settle.tcl [scratch core_mid.txt] 1.2 1e-6 21e-6 41e-6] code output errors
    set printed [figures_of $output]
    concat $code [list $errors] [dict keys $printed] \
        [miss settle_up_mid_us [dict get $printed settle_up_mid_us] [settle_expected 0.0 3.5e-3 1.0e-6] 0.01] \
        [miss settle_mid_to_hi_us [dict get $printed settle_mid_to_hi_us] [settle_expected 0.87 0.77 1.0e-6] 0.01]
} -result {0 {} settle_up_mid_us settle_mid_to_hi_us}

tcltest::test settle-6 {missing, garbled, unchanged mode, slow vcas and bad windows exit 1} -body {
    set runs {}
    lappend runs [list [case missing.txt] 1.2 {*}$::settle_edges] {no such file}
    lappend runs [list [case settle_core_abc.txt] 1.2 0.0 1e-6 3e-6] {"abc" is not a number}

    # Band pin alone, as the two-mode deck wrote it
    write_settle [scratch core.txt] $::settle_windows
    set channel [open [scratch core_four.txt] w]
    foreach row [meas::read_table [scratch core.txt]] {
        puts $channel [join [lrange $row 0 1] "  "]\ \ [join [lrange $row 4 5] "  "]
    }
    close $channel
    lappend runs [list [scratch core_four.txt] 1.2 {*}$::settle_edges] {4 columns where 8 are expected}

    # Time columns that part
    set lines [split [string trim [read_file [scratch core.txt]]] \n]
    set row [regexp -all -inline {\S+} [lindex $lines 500]]
    lset row 2 [expr {[lindex $row 2] + 1e-9}]
    write_file [scratch core_times.txt] [join [lreplace $lines 500 500 [join $row "  "]] \n]\n
    lappend runs [list [scratch core_times.txt] 1.2 {*}$::settle_edges] {time columns disagree}

    # High band held from 41 to 61 us
    write_settle [scratch core_same.txt] [lreplace $::settle_windows 28 29 0.0 0.0]
    lappend runs [list [scratch core_same.txt] 1.2 {*}$::settle_edges] {mode stays hi}

    # Band pin changes while mid holds the middle mode
    write_settle [scratch core_band_only.txt] [lreplace $::settle_windows 38 39 1.2 1.2]
    lappend runs [list [scratch core_band_only.txt] 1.2 {*}$::settle_edges] {mode stays mid}

    # Band and mid pins between the rails
    write_settle [scratch core_band_middle.txt] [lreplace $::settle_windows 18 18 0.6]
    lappend runs [list [scratch core_band_middle.txt] 1.2 {*}$::settle_edges] {band pin reads 0.6 V}
    write_settle [scratch core_mid_middle.txt] [lreplace $::settle_windows 29 29 0.6]
    lappend runs [list [scratch core_mid_middle.txt] 1.2 {*}$::settle_edges] {mid pin reads 0.6 V}

    # vcas still climbing after the core current has settled
    write_settle [scratch core_slow_vcas.txt] [lreplace $::settle_windows 37 37 5e-6]
    lappend runs [list [scratch core_slow_vcas.txt] 1.2 {*}$::settle_edges] {settle_mid_to_lo_us: vcas not settled}

    # The same change twice
    set windows [concat $::settle_windows {141e-6 161e-6 6e-3 0.6e-3 0.3e-6 1.0 0.77 1.0e-6 0.0 0.0}]
    write_settle [scratch core_twice.txt] $windows
    lappend runs [list [scratch core_twice.txt] 1.2 {*}$::settle_edges 161e-6] {two windows give settle_lo_to_hi_us}

    lappend runs [list [scratch core.txt] 1.2 {*}[lrange $::settle_edges 0 end-1] 161e-6] {outside the data}
    lappend runs [list [scratch core.txt] 1.2 1e-6] {usage}
    lappend runs [list [scratch core.txt] -1.2 {*}$::settle_edges] {vdd must be positive}

    lmap {arguments message} $runs {
        lassign [command settle.tcl {*}$arguments] code output errors
        list $code [string match *$message* $errors] $output
    }
} -result [lrepeat 13 {1 1 {}}]

# Two readings: 40 mV between the pad with and without the tone with S = 1000 V/W is 40 uW, which from
# -25 dBm is 11.02 dB. The one reading against the 0.204 V pedestal gives 11.99 dB.
tcltest::test read-6 {gain from two readings against a hand value} -body {
    list [format %.3f [meas::two_read_gain_db 0.254 0.214 1000.0 -25]] \
        [fails {meas::two_read_gain_db 0.214 0.254 1000.0 -25}] \
        [fails {meas::two_read_gain_db 0.214 0.214 1000.0 -25}] \
        [fails {meas::two_read_gain_db 0.254 0.214 -1000.0 -25}]
} -result {11.021 failed failed failed}

# A case folder from the committed pad, AC and tone tables of tests/cases.
proc read_case {pad} {
    set folder [scratch read_case]
    file delete -force $folder
    file mkdir $folder
    foreach {name file} [list read_ac.txt ac.txt $pad pad.txt read_rfout.txt rfout.txt] {
        if {[file isfile [case $name]]} {
            file copy [case $name] [file join $folder $file]
        }
    }
    return $folder
}

proc read_run {folder} {
    command read.tcl $folder 1e9 10.95e-6 11e-6 11.55e-6 11.6e-6 11.599e-6 11.6e-6 -25 1.2 [case read_slope.inc]
}

# S21 is 20 log10(4) = 12.04 dB and the tone 0.1 V, which from a 35.6 mV EMF is 15 dB.
tcltest::test read-7 {read.tcl prints both readings against hand values} -body {
    lassign [read_run [read_case read_pad.txt]] code output errors
    set printed [figures_of $output]
    concat $code [list $errors] [dict keys $printed] \
        [miss s21_db [dict get $printed s21_db] 12.0412 1e-3] \
        [miss pad_v [dict get $printed pad_v] 0.254 1e-6] \
        [miss pad_off_v [dict get $printed pad_off_v] 0.214 1e-6] \
        [miss gain_read_db [dict get $printed gain_read_db] 11.9897 1e-3] \
        [miss gain_two_db [dict get $printed gain_two_db] 11.0206 1e-3] \
        [miss gain_tran_db [dict get $printed gain_tran_db] 15.0 1e-3] \
        [miss err_db [dict get $printed err_db] 0.0515 1e-3] \
        [miss err_two_db [dict get $printed err_two_db] 1.0206 1e-3]
} -result {0 {} s21_db pad_v pad_off_v gain_read_db gain_two_db gain_tran_db err_db err_two_db}

tcltest::test read-8 {a pad lower with the tone, a garbled or missing pad and bad arguments exit 1} -body {
    set results {}
    foreach pad {read_pad_swapped.txt read_pad_abc.txt missing.txt} {
        lassign [read_run [read_case $pad]] code output errors
        lappend results [list $code [expr {$errors ne ""}] $output]
    }
    lassign [command read.tcl [read_case read_pad.txt] 1e9 11.55e-6 11.6e-6 11.599e-6 11.6e-6 -25 1.2 \
        [case read_slope.inc]] code output errors
    lappend results [list $code [expr {$errors ne ""}] $output]
    lassign [command read.tcl [read_case read_pad.txt] 1e9 11e-6 10.95e-6 11.55e-6 11.6e-6 11.599e-6 11.6e-6 \
        -25 1.2 [case read_slope.inc]] code output errors
    lappend results [list $code [expr {$errors ne ""}] $output]
} -result [lrepeat 5 {1 1 {}}]

# IIP3 SIDES

# The lower side is taken whichever tone carries the larger product.
proc write_two_tone {path low high} {
    set channel [open $path w]
    for {set i 0} {$i <= 20000} {incr i} {
        set t [expr {$i * 5e-12}]
        set v [expr {0.1 * sin(2 * acos(-1) * 1.99e9 * $t) + 0.1 * sin(2 * acos(-1) * 2.01e9 * $t)
                     + $low * sin(2 * acos(-1) * 1.97e9 * $t) + $high * sin(2 * acos(-1) * 2.03e9 * $t)}]
        puts $channel "$t $v"
    }
    close $channel
}

tcltest::test iip3-5 {iip3.tcl takes the worse side in both orders} -body {
    set results {}
    foreach {low high} {0.001 0.0001 0.0001 0.001} {
        write_two_tone [scratch two_tone.txt] $low $high
        lassign [command iip3.tcl [scratch two_tone.txt] -30 0 50e-9 1.99e9 2.01e9] code output errors
        lappend results $code [format %.1f [dict get [figures_of $output] iip3_dbm]]
    }
    set results
} -result {0 -10.0 0 -10.0}

# MODEL FIT

proc fit_tool {args} {
    set code 0
    if {[catch {exec python3 [file join $::root model fit.py] {*}$args 2>@1} message options]} {
        set status [dict get $options -errorcode]
        if {[lindex $status 0] ne "CHILDSTATUS"} {
            error "model/fit.py did not run: $message"
        }
        set code [lindex $status 2]
    }
    list $code $message
}

proc card_values {path} {
    set values {}
    foreach {-> name value} [regexp -all -inline {(\w+)=(\S+)} [read_file $path]] {
        dict set values $name $value
    }
    return $values
}

# Curves drawn from a card, with files changed by the script before the fit
proc fit_curves {card name {change {}}} {
    set folder [scratch $name]
    file delete -force $folder
    lassign [fit_tool curves [case $card] $folder] code message
    if {$code != 0} {
        error "curves from $card failed: $message"
    }
    if {$change ne ""} {
        uplevel 1 [list set folder $folder]
        uplevel 1 $change
    }
    fit_tool fit $folder [file join $folder fitted.inc]
}

# Relative tolerances: exact algebra for the linear parts, grid and bias limits for the rest
set fit_tolerances {
    r_in 1e-3 l_in 1e-3 c_in 1e-3 gm 1e-3 r_out 1e-3 l_out 1e-3 c_out 1e-3 en 1e-3 vsat 0.02
    det_k 1e-3 det_slope 0.03 det_tau 0.25 det_f0 0.25 det_zeta 0.25
}

tcltest::test model-1 {known parameters come back from their own curves} -body {
    lassign [fit_curves model_known.inc known] code message
    if {$code != 0} {
        return $message
    }
    set known [card_values [case model_known.inc]]
    set fitted [card_values [scratch known/fitted.inc]]
    set misses {}
    dict for {name value} $known {
        regsub {_(lo|hi)$} $name {} base
        set tolerance [dict get $::fit_tolerances $base]
        lappend misses {*}[miss $name [dict get $fitted $name] $value [expr {$tolerance * abs($value)}]]
    }
    list [dict size $fitted] $misses
} -result {23 {}}

tcltest::test model-2 {a doubled gm and a halved vsat read back as such} -body {
    set card [read_file [case model_known.inc]]
    set card [string map {gm_hi=0.0775 gm_hi=0.155 vsat_lo=0.3 vsat_lo=0.15} $card]
    file mkdir [scratch changed]
    write_file [scratch changed/card.inc] $card
    lassign [fit_tool curves [scratch changed/card.inc] [scratch changed]] code message
    lassign [fit_tool fit [scratch changed] [scratch changed/fitted.inc]] code message
    set fitted [card_values [scratch changed/fitted.inc]]
    concat $code [miss gm_hi [dict get $fitted gm_hi] 0.155 1e-4] [miss vsat_lo [dict get $fitted vsat_lo] 0.15 0.003]
} -result 0

tcltest::test model-3 {low-band curves given as the high band fail} -body {
    fit_curves model_known.inc swapped_files {
        file rename [file join $folder sp_lo.txt] [file join $folder sp_spare.txt]
        file rename [file join $folder sp_hi.txt] [file join $folder sp_lo.txt]
        file rename [file join $folder sp_spare.txt] [file join $folder sp_hi.txt]
    }
} -match glob -result {1 {*band 0.85 to 1.05 GHz lies outside the sweep*}}

tcltest::test model-4 {a circuit tuned to the other band fails} -body {
    fit_curves model_swapped.inc swapped_card
} -match glob -result {1 {*resonates at*outside the lo band*}}

tcltest::test model-5 {a pad that falls with power fails} -body {
    fit_curves model_falling.inc falling
} -match glob -result {1 {*does not rise with power*}}

tcltest::test model-6 {missing, garbled and unparsed inputs fail, and so do products that grow 1 dB per dB} -body {
    set results {}
    foreach {what change} {
        missing {file delete [file join $folder levels_hi.txt]}
        sp {file copy -force [case rc_sp_abc.txt] [file join $folder sp_lo.txt]}
        levels {file copy -force [case model_levels_abc.txt] [file join $folder levels_lo.txt]}
        blocks {file copy -force [case model_blocks_abc.txt] [file join $folder blocks.txt]}
        unparsed {file copy -force [case model_blocks_unparsed.txt] [file join $folder blocks.txt]}
        empty {file copy -force [case empty.txt] [file join $folder pad.txt]}
        linear {file copy -force [case model_levels_linear.txt] [file join $folder levels_hi.txt]}
    } {
        lassign [fit_curves model_known.inc bad_$what $change] code message
        lappend results [list $what $code [file exists [scratch bad_$what/fitted.inc]]]
    }
    set results
} -result {{missing 1 0} {sp 1 0} {levels 1 0} {blocks 1 0} {unparsed 1 0} {empty 1 0} {linear 1 0}}

# A product doubled on one side halves vsat^2 from that side, so vsat reads 0.25 / sqrt(2).
proc double_product {path column} {
    set rows {}
    foreach row [meas::read_table $path] {
        lset row $column [expr {2.0 * [lindex $row $column]}]
        lappend rows [join $row]
    }
    write_file $path [join $rows \n]\n
}

tcltest::test model-7 {the worse side of the products sets vsat, in both orders} -body {
    set results {}
    foreach column {3 4} {
        lassign [fit_curves model_known.inc worse_$column [list double_product \
            [file join [scratch worse_$column] levels_hi.txt] $column]] code message
        if {$code != 0} {
            lappend results $message
            continue
        }
        set fitted [card_values [scratch worse_$column/fitted.inc]]
        lappend results {*}[miss "vsat_hi, column $column doubled" [dict get $fitted vsat_hi] \
            [expr {0.25 / sqrt(2.0)}] [expr {0.03 * 0.25 / sqrt(2.0)}]]
    }
    set results
} -result {}

# MISMATCH RECORD

# Writes one post.log for each sample of read_lo and read_hi at a corner: signed errors as given, S21 11 dB.
proc write_mismatch_run {run corner lo_errors hi_errors} {
    foreach bench {read_lo read_hi} errors [list $lo_errors $hi_errors] {
        set sample 0
        foreach error $errors {
            incr sample
            set folder [file join $run spec $bench ${corner}_sample_$sample]
            file mkdir $folder
            set read [expr {11.0 + $error}]
            write_file [file join $folder post.log] [join [list "s21_db = 11" "pad_v = 0.26" \
                "gain_read_db = $read" "gain_two_db = [expr {11.0 + $error / 2.0}]" \
                "err_db = [expr {abs($error)}]" "err_two_db = [expr {abs($error) / 2.0}]"] \n]\n
        }
    }
}

proc mismatch_record {run args} {
    set out [file join $run record.md]
    file delete $out
    set status [catch {exec tclsh [file join $::root tools read_mismatch.tcl] $run 3 $out {*}$args 2>@1} log]
    set text [expr {[file exists $out] ? [read_file $out] : ""}]
    list $status $text
}

proc record_row {text band procedure} {
    foreach line [split $text \n] {
        if {[string match "| $band GHz | $procedure |*" $line]} {
            return [lmap cell [lrange [split $line |] 1 end-1] {string trim $cell}]
        }
    }
    error "no row for $band GHz, $procedure"
}

tcltest::test mismatch-1 {worst, signed mean and sigma against hand values, worst first and last} -body {
    set results {}
    foreach {name lo hi} {first {-2.0 0.5 0.3} {0.3 0.5 -2.0} last {0.3 0.5 -2.0} {-2.0 0.5 0.3}} {
        set run [scratch mismatch_$name]
        write_mismatch_run $run ss_hot $lo $hi
        lassign [mismatch_record $run ss_hot 1.08] status text
        if {$status} {
            lappend results "$name: exit $status"
            continue
        }
        foreach band {0.95 2.0} sample [expr {$name eq "first" ? {1 3} : {3 1}}] {
            set row [record_row $text $band "one reading"]
            lappend results {*}[miss "$name $band worst" [lindex $row 3] 2.0 1e-9]
            if {[lindex $row 4] != $sample} {
                lappend results "$name $band: worst sample [lindex $row 4], expected $sample"
            }
            lappend results {*}[miss "$name $band mean" [lindex $row 5] -0.4 1e-3]
            lappend results {*}[miss "$name $band sigma" [lindex $row 6] 1.3892 1e-3]
            lappend results {*}[miss "$name $band mean plus 3 sigma" [lindex $row 7] 4.5677 1e-3]
            set two [record_row $text $band "two readings"]
            lappend results {*}[miss "$name $band two-reading worst" [lindex $two 3] 1.0 1e-9]
            if {[lindex $two 11] != 0} {
                lappend results "$name $band: [lindex $two 11] two-reading samples over 1 dB, expected none"
            }
        }
    }
    set results
} -result {}

tcltest::test mismatch-2 {a corner over its limit is counted, two corners in one record} -body {
    set run [scratch mismatch_two]
    write_mismatch_run $run tt {1.6 0.2 -0.1} {0.1 0.2 0.3}
    write_mismatch_run $run ff_hot {2.6 0.2 -0.1} {0.1 0.2 0.3}
    lassign [mismatch_record $run tt 1.2 ff_hot 1.08] status text
    list $status [regexp {## tt, 1.2 V} $text] [regexp {## ff_hot, 1.08 V} $text] \
        [lindex [record_row $text 0.95 "one reading"] 11]
} -result {0 1 1 1}

tcltest::test mismatch-3 {a missing sample, a garbled figure, an unknown corner and bad arguments exit 1} -body {
    set results {}
    set run [scratch mismatch_missing]
    write_mismatch_run $run ss_hot {0.1 0.2 0.3} {0.1 0.2 0.3}
    file delete [file join $run spec read_hi ss_hot_sample_2 post.log]
    lappend results [lindex [mismatch_record $run ss_hot 1.08] 0]
    set run [scratch mismatch_garbled]
    write_mismatch_run $run ss_hot {0.1 0.2 0.3} {0.1 0.2 0.3}
    write_file [file join $run spec read_lo ss_hot_sample_1 post.log] "s21_db = 11\npad_v = abc\ngain_read_db = 11\nerr_db = 0.1\n"
    lappend results [lindex [mismatch_record $run ss_hot 1.08] 0]
    lappend results [lindex [mismatch_record $run nokit_hot 1.08] 0]
    lappend results [lindex [mismatch_record $run ss_hot] 0]
} -result {1 1 1 1}

tcltest::test mismatch-4 {a crossing read from its own runs, with the limits of the crossings file} -body {
    set run [scratch mismatch_main]
    set crossing [scratch mismatch_crossing]
    write_mismatch_run $run ff_hot {0.1 0.2 -0.3} {0.1 0.2 0.3}
    write_mismatch_run $crossing ff_1v08_hot_bcs {-2.6 -2.2 -1.0} {-1.0 -2.2 -0.4}
    lassign [mismatch_record $run ff_hot 1.08 --crossings $crossing ff_1v08_hot_bcs 1.08] status text
    set section [string range $text [string first "## ff_1v08_hot_bcs, 1.08 V" $text] end]
    list $status \
        [regexp {signoff/gailna.toml read_lo read_hi --corner ff_hot --samples 3` and `signoff sim crossings/crossings.toml read_lo read_hi --corner ff_1v08_hot_bcs --samples 3`} $text] \
        [lrange [record_row $section 0.95 "one reading"] 10 11] \
        [lrange [record_row $section 0.95 "two readings"] 10 11] \
        [lrange [record_row $section 2.0 "two readings"] 3 4] \
        [lindex [record_row $text 0.95 "one reading"] 11]
} -result {0 1 {2.5 1} {1.0 2} {1.100 2} 0}

tcltest::test mismatch-5 {an unknown crossing, a crossing at the wrong supply, runs in the wrong folder and a bare flag exit 1} -body {
    set results {}
    set run [scratch mismatch_crossing_bad]
    write_mismatch_run $run ss_hot {0.1 0.2 0.3} {0.1 0.2 0.3}
    write_mismatch_run $run ff_1v08_hot_bcs {0.1 0.2 0.3} {0.1 0.2 0.3}
    set empty [scratch mismatch_crossing_empty]
    file mkdir $empty
    lappend results [lindex [mismatch_record $run ss_hot 1.08 --crossings $run nokit_1v08_hot_bcs 1.08] 0]
    lappend results [lindex [mismatch_record $run ss_hot 1.08 --crossings $run ff_1v08_hot_bcs 1.32] 0]
    lappend results [lindex [mismatch_record $run ss_hot 1.08 --crossings $empty ff_1v08_hot_bcs 1.08] 0]
    lappend results [lindex [mismatch_record $run ss_hot 1.08 --crossings $run] 0]
    lappend results [lindex [mismatch_record $run ss_hot 1.08 ff_1v08_hot_bcs 1.08] 0]
    lappend results [lindex [mismatch_record $run ss_hot 1.08 --crossings $run ff_1v08_hot_bcs 1.08] 0]
} -result {1 1 1 1 1 0}

# MISMATCH BUDGET

source [file join $root tools mismatch_budget.tcl]

tcltest::test budget-1 {sigma over mean of a known set, unequal values in both orders} -body {
    set misses {}
    foreach values {{9.0 10.0 11.0 14.0} {14.0 11.0 10.0 9.0}} {
        lassign [budget::stats $values] mean sigma percent
        lappend misses {*}[miss mean $mean 11.0 1e-9]
        lappend misses {*}[miss sigma $sigma 2.160247 1e-6]
        lappend misses {*}[miss percent $percent 19.63861 1e-4]
    }
    set misses
} -result {}

tcltest::test budget-2 {devices outside the group lose their mismatch, those inside and the capacitors keep it} -body {
    set text [read_file [case budget_cells.spice]]
    set groups [budget::read_groups [case budget_groups.txt]]
    set out [budget::netlist_for $text [dict get $groups pair]]
    list [regexp -line {^xa .* mm_ok=0$} $out] [regexp -line {^xb .*mm_ok=0} $out] \
        [regexp -line {^xload .* mm_ok=0$} $out] [regexp -line {^xcap .*mm_ok} $out] \
        [regexp -line {^x1 .* mm_ok=0$} $out]
} -result {0 0 1 0 1}

tcltest::test budget-3 {a seed is replaced once, and a deck with none or two fails} -body {
    list [budget::with_seed ".option seed=1 reltol=1e-4\n.end" 17] \
        [fails {budget::with_seed ".option reltol=1e-4" 2}] \
        [fails {budget::with_seed ".option seed=1\n.option seed=2" 2}]
} -result [list ".option seed=17 reltol=1e-4\n.end" failed failed]

tcltest::test budget-4 {a missing or garbled figure, a group file without instances and one sample fail} -body {
    list [fails {budget::figure_in "core_ma = 1.5" bias_mv}] \
        [fails {budget::figure_in "core_ma = abc" core_ma}] \
        [budget::figure_in "x\n core_ma = 1.5e-3\n" core_ma] \
        [fails {budget::read_groups [case budget_groups_bad.txt]}] \
        [fails {budget::read_groups [case missing_groups.txt]}] \
        [fails {budget::stats {1.0}}]
} -result {failed failed 0.0015 failed failed failed}

# SUMMARY

set passed $tcltest::numTests(Passed)
set failed $tcltest::numTests(Failed)
tcltest::cleanupTests
file delete -force $scratch
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
