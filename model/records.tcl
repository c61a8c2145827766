source [file join [file dirname [file dirname [file normalize [info script]]]] meas meas.tcl]

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $here deck.tcl]

if {[llength $argv] != 3} {
    fail "usage: tclsh model/records.tcl CARD OUTPUT_FOLDER DOCUMENT"
}
lassign $argv card output document
set card_name $card
foreach path [list $card [file join $output gailna.osdi]] {
    if {![file isfile $path]} {
        fail "$path: no such file"
    }
}
set card [file normalize $card]
set dir [file normalize [file join $output records]]
file mkdir $dir
file copy -force [file join $output gailna.osdi] [file join $dir gailna.osdi]
write_text [file join $dir .spiceinit] "set num_threads=1\n"
set env(SPICE_USERINIT_DIR) $dir
set includes [list model.inc $card]

# Records run at the typical supply, where the card was fitted
set vdd 1.2
set temp 27
set extra [list ".temp $temp"]
set frequencies {lo {0.85e9 0.95e9 1.05e9} hi {1.85e9 2.0e9 2.15e9}}
set select {lo 1 hi 0}
set spacing 50e6
set compression_dbm [list]
for {set dbm -40} {$dbm <= 5} {incr dbm} {
    lappend compression_dbm $dbm
}

# IIP3 FROM TWO TONES
# Tones 50 MHz apart at -30 dBm, as in the model bench, read over 40 ns after 20 ns.
proc two_tone {band f} {
    global spacing vdd select extra dir
    set f1 [expr {$f - 0.5 * $spacing}]
    set f2 [expr {$f + 0.5 * $spacing}]
    set name two_tone_${band}_[expr {round($f / 1e6)}]
    make_deck [file join $::here checks two_tone.sp] $name \
        [dict create vdd $vdd band_sel [dict get $select $band] emf [dbm_emf -30] f1 $f1 f2 $f2 \
            tmax [expr {1.0 / (32.0 * $f)}] tstop 60e-9] {} $extra
    spice [file join $dir $name.sp] model_tone.txt
    set path [file join $dir model_tone.txt]
    set a1 [meas::tone $path 20e-9 60e-9 $f1]
    set a2 [meas::tone $path 20e-9 60e-9 $f2]
    set low [meas::tone $path 20e-9 60e-9 [expr {2.0 * $f1 - $f2}]]
    set high [meas::tone $path 20e-9 60e-9 [expr {2.0 * $f2 - $f1}]]
    expr {min([meas::iip3_dbm -30 $a1 $low], [meas::iip3_dbm -30 $a2 $high])}
}

# 1 DB COMPRESSION
# One tone stepped by 1 dB, each level read over 10 periods after 5 ns. The input level at 1 dB
# below the gain of the lowest level is interpolated, and a sweep that never gets there says so.
proc compression {band f} {
    global compression_dbm vdd select extra dir
    set read [expr {10.0 / $f}]
    set points [list 0 0]
    set windows {}
    set t 0.0
    foreach dbm $compression_dbm {
        set emf [dbm_emf $dbm]
        lappend points [expr {$t + 0.5e-9}] $emf
        set t [expr {$t + 5e-9}]
        lappend windows [list $dbm $t [expr {$t + $read}]]
        set t [expr {$t + $read + 0.1e-9}]
        lappend points $t $emf
    }
    set name compression_${band}_[expr {round($f / 1e6)}]
    make_deck [file join $::here checks compression.sp] $name \
        [dict create vdd $vdd band_sel [dict get $select $band] ftone $f tmax [expr {1.0 / (20.0 * $f)}] tstop $t] \
        [list @envelope@ [join $points]] $extra
    spice [file join $dir $name.sp] model_levels.txt
    set gains {}
    foreach window $windows {
        lassign $window dbm t1 t2
        lappend gains $dbm [meas::tone_gain_db [meas::tone [file join $dir model_levels.txt] $t1 $t2 $f] $dbm]
    }
    set small [lindex $gains 1]
    set previous {}
    foreach {dbm gain} $gains {
        set drop [expr {$small - $gain}]
        if {$drop >= 1.0} {
            lassign $previous last_dbm last_drop
            set p1db [expr {$last_dbm + ($dbm - $last_dbm) * (1.0 - $last_drop) / ($drop - $last_drop)}]
            return [list $small $p1db [expr {$p1db + $small - 1.0}]]
        }
        set previous [list $dbm $drop]
    }
    return [list $small {} {}]
}

# LONG SPECTRUM
# 2^16 points 12.5 ps apart, tones about 20 MHz apart around the centre, each on a bin of 1.22 MHz
proc spectrum {band fc path} {
    global vdd select extra dir
    set count 65536
    set step 12.5e-12
    set bin [expr {1.0 / ($count * $step)}]
    set f1 [expr {round(($fc - 10e6) / $bin) * $bin}]
    set f2 [expr {round(($fc + 10e6) / $bin) * $bin}]
    set start 50e-9
    set stop [expr {$start + ($count - 1) * $step}]
    make_deck [file join $::here checks spectrum.sp] spectrum_$band \
        [dict create vdd $vdd band_sel [dict get $select $band] emf [dbm_emf -30] f1 $f1 f2 $f2 \
            step $step tstart $start tstop $stop] {} $extra
    spice [file join $dir spectrum_$band.sp] model_spectrum.txt
    set rows [meas::read_table [file join $dir model_spectrum.txt]]
    meas::require_columns model_spectrum.txt $rows 2
    if {[llength $rows] != $count / 2 + 1} {
        fail "spectrum_$band: [llength $rows] bins where [expr {$count / 2 + 1}] are expected"
    }

    # Amplitude into 50 ohm as dBm, with a floor for empty bins
    set channel [open $path w]
    puts $channel "freq_hz power_dbm"
    set lines {}
    # ngspice labels the bins by the record's span, one step short of the period, so the bins are relabelled.
    set index 0
    foreach row $rows {
        set magnitude [lindex $row 1]
        set f [expr {$index * $bin}]
        incr index
        set watts [expr {$magnitude * $magnitude / 100.0}]
        set dbm [expr {$watts > 0 ? 10.0 * log10($watts / 1e-3) : -300.0}]
        puts $channel [format "%.6e %.3f" $f $dbm]
        dict set lines [expr {round($f / $bin)}] $dbm
    }
    close $channel
    set pick {}
    foreach f [list $f1 $f2 [expr {2.0 * $f1 - $f2}] [expr {2.0 * $f2 - $f1}]] {
        lappend pick $f [dict get $lines [expr {round($f / $bin)}]]
    }
    return $pick
}

# RUNS
set misses {}
set linearity {}
dict for {band list} $frequencies {
    foreach f $list {
        set iip3 [two_tone $band $f]
        lassign [compression $band $f] gain p1db op1db
        if {$p1db eq ""} {
            lappend misses "No 1 dB compression was reached up to +5 dBm at [format %.2f [expr {$f / 1e9}]] GHz."
        }
        lappend linearity [list $band $f $gain $iip3 $p1db $op1db]
    }
}
set spectra {}
dict for {band list} $frequencies {
    set fc [lindex $list 1]
    dict set spectra $band [spectrum $band $fc [file join $output spectrum_$band.txt]]
}

# DOCUMENT
proc cell {value {format %.2f}} {
    if {$value eq ""} {
        return "not reached"
    }
    format $format $value
}

set text {}
lappend text "Generated by model/records.tcl (make model-records) from the parameters that the model bench fitted at tt. Do not edit." ""
lappend text "# gailna model records" ""
lappend text "Every figure here comes from the Verilog-A model (model/gailna.va), not from transistors. Its parameter set is the one the model bench fitted on the extracted core at tt (`signoff sim signoff/gailna.toml model --corner tt` in make model-records), read from $card_name, and the model runs at 1.2 V and 27 C." ""
lappend text "## Linearity" ""
lappend text "IIP3 comes from two tones 50 MHz apart at -30 dBm each, read over 40 ns, with the lower side taken. The 1 dB compression point comes from one tone stepped from -40 to +5 dBm in 1 dB steps, and the gain is the transducer gain at -39 dBm." ""
lappend text "| Band | Frequency (GHz) | Gain (dB) | IIP3 (dBm) | Input P1dB (dBm) | Output P1dB (dBm) |" "|---|---|---|---|---|---|"
foreach row $linearity {
    lassign $row band f gain iip3 p1db op1db
    lappend text "| $band | [format %.2f [expr {$f / 1e9}]] | [cell $gain] | [cell $iip3] | [cell $p1db] | [cell $op1db] |"
}
lappend text ""
set iip3_centre [lindex [lsearch -inline -index 1 $linearity 2.0e9] 3]
if {$iip3_centre < -10} {
    lappend misses "IIP3 at 2.0 GHz reads [format %.2f $iip3_centre] dBm, short of the -10 dBm of the specification."
}
lappend text "## Spectra" ""
lappend text "Two tones about 20 MHz apart around each centre at -30 dBm each, 2^16 points 12.5 ps apart (80 GHz sampling, 1.22 MHz bins), no window, since every tone lies on a bin. The full spectra are in build/model/spectrum_lo.txt and spectrum_hi.txt (power into 50 ohm)." ""
lappend text "| Band | Tone 1 (dBm) | Tone 2 (dBm) | Product 2f1-f2 (dBm) | Product 2f2-f1 (dBm) |" "|---|---|---|---|---|"
dict for {band pick} $spectra {
    set levels {}
    foreach {f dbm} $pick {
        lappend levels "[format %.2f $dbm] at [format %.4f [expr {$f / 1e9}]] GHz"
    }
    lappend text "| $band | [join $levels { | }] |"
}
lappend text ""
lappend text "## Misses" ""
if {[llength $misses] == 0} {
    lappend text "None of these records misses the specification."
} else {
    foreach miss $misses {
        lappend text "- $miss"
    }
}
write_text $document [join $text \n]\n
puts "wrote $document"
