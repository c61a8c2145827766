source [file join [file dirname [file dirname [file normalize [info script]]]] meas meas.tcl]

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]

source [file join $here deck.tcl]

foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_VDD SIGNOFF_TEMP} {
    if {![info exists env($name)] || $env($name) eq ""} {
        fail "$name is not set"
    }
}
set dir $env(SIGNOFF_DIR)
set vdd [meas::number SIGNOFF_VDD $env(SIGNOFF_VDD)]
set temp [meas::number SIGNOFF_TEMP $env(SIGNOFF_TEMP)]
set includes [list header.spice $env(SIGNOFF_HEADER) cells.spice $env(SIGNOFF_NETLIST) \
    top.spice [file join $dir top.spice] model.inc [file join $dir model.inc]]

# BANDS
set bands {
    lo {band_sel 1 flo 0.85e9 fhi 1.05e9 fc 0.95e9 fstart 0.6e9 fstop 1.3e9 points 71}
    hi {band_sel 0 flo 1.85e9 fhi 2.15e9 fc 2.0e9 fstart 1.6e9 fstop 2.4e9 points 81}
}

# Two tones 50 MHz apart, so the third-order products stay inside the band. Every product lies on
# a 25 MHz grid, so a 40 ns window holds a whole number of periods of each. The step is 1/40 of the
# centre period, because at 1/20 the transistors read an IIP3 near 1.9 dB low at 2.0 GHz.
set levels_dbm {-30 -26 -22}
set spacing 50e6
set settle 4e-9
set steps_per_period 40.0

# Detector run on the whole amplifier with its input terminated and a tone driven into rfout. The
# detector is drawn inside the core, so this is the only way to run its extracted form, and the tank,
# bias and buffer load it as in use. The low band is used because a tone there costs half the steps
# of the high band. The pad is within 2% of its final value 500 ns after the tone starts, and its
# mean over the last 100 ns gives the step.
set detector {band_sel 1 ftone 0.95e9 amplitude 0.22 tone_on 2e-9 tstop 602e-9}

# Envelope of the stepped tones and their read windows, one level after another.
proc level_plan {levels_dbm settle read} {
    set points [list 0 0]
    set windows {}
    set t 0.0
    foreach dbm $levels_dbm {
        set emf [dbm_emf $dbm]
        lappend points [expr {$t + 0.5e-9}] $emf
        set t [expr {$t + $settle}]
        lappend windows [list $emf $t [expr {$t + $read}]]
        set t [expr {$t + $read + 0.1e-9}]
        lappend points $t $emf
    }
    list $points $windows $t
}

try {
    # BUILD
    if {[catch {exec openvaf [file join $here gailna.va] -o [file join $dir gailna.osdi] 2>@1} message]} {
        fail "openvaf: $message"
    }
    write_text [file join $dir top.spice] [top_cell [file join $root cells gailna.sp]]

    # BLOCK RUNS ON THE CELLS AS SIGNED OFF
    # The three transients start first and run beside each other and the short runs.
    set started {}
    set plans {}
    dict for {band setting} $bands {
        dict with setting {}
        set f1 [expr {$fc - 0.5 * $spacing}]
        set f2 [expr {$fc + 0.5 * $spacing}]
        lassign [level_plan $levels_dbm $settle [expr {2.0 / $spacing}]] envelope windows tstop
        make_deck [file join $here blocks levels.sp] levels_$band \
            [dict create band_sel $band_sel f1 $f1 f2 $f2 tmax [expr {1.0 / ($steps_per_period * $fc)}] tstop $tstop] \
            [list @envelope@ [join $envelope]]
        dict set started levels_$band [spice_start [file join $dir levels_$band.sp]]
        dict set plans $band [list $f1 $f2 $windows]
    }

    dict with detector {}
    set period [expr {1.0 / $ftone}]
    make_deck [file join $here blocks detector.sp] detector \
        [dict create band_sel $band_sel ftone $ftone amplitude $amplitude tone_on $tone_on tstop $tstop \
            tmax [expr {$period / 10.0}]]
    dict set started detector [spice_start [file join $dir detector.sp]]

    set blocks [list "vdd = $vdd" "temp = $temp"]
    dict for {band setting} $bands {
        dict with setting {}
        make_deck [file join $here blocks sp.sp] sp_$band \
            [dict create band_sel $band_sel points $points fstart $fstart fstop $fstop]
        spice [file join $dir sp_$band.sp] sp.txt
        keep sp.txt sp_$band.txt

        make_deck [file join $here blocks nf.sp] nf_$band [dict create band_sel $band_sel fcentre $fc]
        spice [file join $dir nf_$band.sp] {noise.txt ac.txt}
        keep noise.txt noise_$band.txt
        keep ac.txt ac_$band.txt
        lappend blocks "nf_${band}_db = [meas::nf_db [file join $dir noise_$band.txt] [file join $dir ac_$band.txt] 50]"
    }

    dict for {band setting} $bands {
        lassign [dict get $plans $band] f1 f2 windows
        set folder [spice_finish [dict get $started levels_$band] rfout.txt]
        set path [file join $dir tones_$band.txt]
        file rename -force [file join $folder rfout.txt] $path
        set rows {}
        foreach window $windows {
            lassign $window emf t1 t2
            set row $emf
            foreach f [list $f1 $f2 [expr {2.0 * $f1 - $f2}] [expr {2.0 * $f2 - $f1}]] {
                lappend row [meas::tone $path $t1 $t2 $f]
            }
            lappend rows [join $row]
        }
        write_text [file join $dir levels_$band.txt] [join $rows \n]\n
    }

    set folder [spice_finish [dict get $started detector] {pad.txt rfout.txt}]
    file rename -force [file join $folder pad.txt] [file join $dir pad.txt]
    file rename -force [file join $folder rfout.txt] [file join $dir detector_rfout.txt]
    set t2 [expr {$tstop - 1e-12}]
    set t1 [expr {$t2 - 10.0 * $period}]
    lappend blocks "det_amplitude = [meas::tone [file join $dir detector_rfout.txt] $t1 $t2 $ftone]" \
        "det_tone_on = $tone_on"
    write_text [file join $dir blocks.txt] [join $blocks \n]\n

    # FIT
    if {[catch {exec python3 [file join $here fit.py] fit $dir [file join $dir model.inc] 2>@1} message]} {
        fail "fit: $message"
    }

    # MODEL RUNS
    set figures {}
    set model_lines [list ".temp $temp"]
    dict for {band setting} $bands {
        dict with setting {}
        make_deck [file join $here checks sp.sp] model_sp_$band \
            [dict create vdd $vdd band_sel $band_sel points $points fstart $fstart fstop $fstop] {} $model_lines
        spice [file join $dir model_sp_$band.sp] model_sp.txt
        keep model_sp.txt model_sp_$band.txt
        set transistor [dict get [meas::sp_figures [file join $dir sp_$band.txt] $flo $fhi $fc] s21_centre_db]
        set model [dict get [meas::sp_figures [file join $dir model_sp_$band.txt] $flo $fhi $fc] s21_centre_db]
        dict set figures err_${band}_db [expr {abs($model - $transistor)}]
        dict set figures s21_${band}_db $model

        make_deck [file join $here checks nf.sp] model_nf_$band \
            [dict create vdd $vdd band_sel $band_sel fcentre $fc] {} $model_lines
        spice [file join $dir model_nf_$band.sp] {model_noise.txt model_ac.txt}
        dict set figures nf_${band}_db \
            [meas::nf_db [file join $dir model_noise.txt] [file join $dir model_ac.txt] 50]

        # Tones as in the block run, read over 40 ns after 20 ns
        set f1 [expr {$fc - 0.5 * $spacing}]
        set f2 [expr {$fc + 0.5 * $spacing}]
        make_deck [file join $here checks two_tone.sp] model_two_tone_$band \
            [dict create vdd $vdd band_sel $band_sel emf [dbm_emf -30] f1 $f1 f2 $f2 \
                tmax [expr {1.0 / (32.0 * $fc)}] tstop 60e-9] {} $model_lines
        spice [file join $dir model_two_tone_$band.sp] model_tone.txt
        keep model_tone.txt model_two_tone_$band.txt
        set path [file join $dir model_two_tone_$band.txt]
        set a1 [meas::tone $path 20e-9 60e-9 $f1]
        set a2 [meas::tone $path 20e-9 60e-9 $f2]
        set low [meas::tone $path 20e-9 60e-9 [expr {2.0 * $f1 - $f2}]]
        set high [meas::tone $path 20e-9 60e-9 [expr {2.0 * $f2 - $f1}]]
        dict set figures iip3_${band}_dbm \
            [expr {min([meas::iip3_dbm -30 $a1 $low], [meas::iip3_dbm -30 $a2 $high])}]
    }

    make_deck [file join $here checks detector.sp] model_detector \
        [dict create vdd $vdd band_sel 1 ftone $ftone amplitude $amplitude tone_on $tone_on tstop 2.5e-6 \
            tmax [expr {$period / 16.0}]] {} $model_lines
    spice [file join $dir model_detector.sp] {model_pad.txt model_rfout.txt}
    set path [file join $dir model_rfout.txt]
    set a [meas::tone $path [expr {2.5e-6 - 10.0 * $period}] 2.5e-6 $ftone]
    set quiet [meas::mean [file join $dir model_pad.txt] 0 $tone_on]
    set settled [meas::mean [file join $dir model_pad.txt] [expr {2.5e-6 - 20e-9}] 2.5e-6]
    dict set figures det_k [expr {$quiet / $vdd}]
    dict set figures det_slope [expr {($settled - $quiet) / ($a * $a / 100.0)}]
} on error {message} {
    fail $message
}

dict for {name value} $figures {
    puts "$name = [format %.6g $value]"
}
