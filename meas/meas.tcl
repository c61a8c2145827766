package require Tcl 8.6
package provide meas 1.0

namespace eval meas {
    namespace export read_table sp_figures nf_db tone mean slope_fit read_points slope_errors worst_band iip3_dbm

    variable boltzmann 1.380649e-23 ;# J/K
    variable noise_reference 290.0  ;# K
    variable edge_tolerance 1e-6    ;# relative, for band edges and frequency lookup
    variable samples_per_period 8
    variable points_title "freq_hz vdd power_w pad_v"
}

# NUMBERS

proc meas::is_number {token} {
    regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $token
}

proc meas::number {name value} {
    if {![is_number $value]} {
        error "$name is not a number: \"$value\""
    }
    set x [expr {double($value)}]

    # Tcl turns an exponent that overflows into Inf instead of failing.
    if {abs($x) > 1.7976931348623157e308} {
        error "$name is out of range: \"$value\""
    }
    return $x
}

proc meas::db20 {what magnitude} {
    if {$magnitude <= 0.0} {
        error "$what is zero, its level in dB is undefined"
    }
    expr {20.0 * log10($magnitude)}
}

# COMPLEX ARITHMETIC

proc meas::c_add {a b} {
    list [expr {[lindex $a 0] + [lindex $b 0]}] [expr {[lindex $a 1] + [lindex $b 1]}]
}

proc meas::c_sub {a b} {
    list [expr {[lindex $a 0] - [lindex $b 0]}] [expr {[lindex $a 1] - [lindex $b 1]}]
}

proc meas::c_mul {a b} {
    lassign $a ar ai
    lassign $b br bi
    list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]
}

proc meas::c_div {a b} {
    lassign $a ar ai
    lassign $b br bi
    set denominator [expr {$br * $br + $bi * $bi}]
    if {$denominator == 0.0} {
        error "complex division by zero"
    }
    list [expr {($ar * $br + $ai * $bi) / $denominator}] \
        [expr {($ai * $br - $ar * $bi) / $denominator}]
}

proc meas::c_conj {a} {
    list [lindex $a 0] [expr {-[lindex $a 1]}]
}

proc meas::c_abs {a} {
    expr {hypot([lindex $a 0], [lindex $a 1])}
}

# TABLES

proc meas::read_table {path} {
    if {![file isfile $path]} {
        error "$path: no such file"
    }
    set channel [open $path r]
    try {
        set text [read $channel]
    } finally {
        close $channel
    }

    set text [string trimright $text]
    if {$text eq ""} {
        error "$path: empty file"
    }

    set rows {}
    set line 0
    foreach text_line [split $text \n] {
        incr line
        set tokens [regexp -all -inline {\S+} $text_line]
        if {[llength $tokens] == 0} {
            error "$path: line $line: empty line inside the table"
        }
        set row {}
        foreach token $tokens {
            if {![is_number $token]} {
                error "$path: line $line: \"$token\" is not a number"
            }
            set x [expr {double($token)}]
            if {abs($x) > 1.7976931348623157e308} {
                error "$path: line $line: \"$token\" is out of range"
            }
            lappend row $x
        }
        if {$line == 1} {
            set columns [llength $row]
        } elseif {[llength $row] != $columns} {
            error "$path: line $line: [llength $row] columns where line 1 has $columns"
        }
        lappend rows $row
    }
    return $rows
}

proc meas::require_columns {path rows count} {
    set found [llength [lindex $rows 0]]
    if {$found != $count} {
        error "$path: $found columns where $count are expected"
    }
}

proc meas::require_rising {path values what} {
    set line 0
    set previous {}
    foreach value $values {
        incr line
        if {$previous ne "" && $value <= $previous} {
            error "$path: line $line: $what does not rise"
        }
        set previous $value
    }
}

proc meas::near {a b} {
    variable edge_tolerance
    expr {abs($a - $b) <= $edge_tolerance * max(abs($a), abs($b))}
}

# Index pair and weight for linear interpolation at x on a rising grid.
proc meas::bracket {grid x} {
    set last [expr {[llength $grid] - 1}]
    for {set i 0} {$i <= $last} {incr i} {
        if {[near [lindex $grid $i] $x]} {
            return [list $i $i 0.0]
        }
    }
    if {$x < [lindex $grid 0] || $x > [lindex $grid end]} {
        return {}
    }
    for {set i 0} {$i < $last} {incr i} {
        set low [lindex $grid $i]
        set high [lindex $grid $i+1]
        if {$x >= $low && $x <= $high} {
            return [list $i [expr {$i + 1}] [expr {($x - $low) / ($high - $low)}]]
        }
    }
    return {}
}

proc meas::interpolate {values position} {
    lassign $position i j weight
    set a [lindex $values $i]
    set b [lindex $values $j]
    expr {$a + $weight * ($b - $a)}
}

# S-PARAMETERS

proc meas::sp_figures {path flo fhi fc {z0 50}} {
    variable edge_tolerance

    set flo [number "band start" $flo]
    set fhi [number "band end" $fhi]
    set fc [number "centre frequency" $fc]
    set z0 [number "reference impedance" $z0]
    if {$flo > $fhi} {
        error "band start $flo lies above band end $fhi"
    }
    if {$z0 <= 0.0} {
        error "reference impedance must be positive, got $z0"
    }

    set rows [read_table $path]
    require_columns $path $rows 12

    # Parameters per row
    set frequencies {}
    set line 0
    foreach row $rows {
        incr line
        set f [lindex $row 0]
        foreach column {3 6 9} {
            if {abs([lindex $row $column] - $f) > 1e-9 * abs($f)} {
                error "$path: line $line: the four vectors disagree on frequency"
            }
        }
        lappend frequencies $f
        lappend s11 [lrange $row 1 2]
        lappend s21 [lrange $row 4 5]
        lappend s12 [lrange $row 7 8]
        lappend s22 [lrange $row 10 11]
    }
    require_rising $path $frequencies frequency

    # Band extremes
    set low_edge [expr {$flo - $edge_tolerance * abs($flo)}]
    set high_edge [expr {$fhi + $edge_tolerance * abs($fhi)}]
    set in_band 0
    foreach f $frequencies a $s11 b $s21 c $s22 {
        if {$f < $low_edge || $f > $high_edge} {
            continue
        }
        set s21_db [db20 "S21 at $f Hz" [c_abs $b]]
        set s11_db [db20 "S11 at $f Hz" [c_abs $a]]
        set s22_db [db20 "S22 at $f Hz" [c_abs $c]]
        if {!$in_band} {
            set s21_min $s21_db
            set s11_max $s11_db
            set s22_max $s22_db
            set in_band 1
        } else {
            set s21_min [expr {min($s21_min, $s21_db)}]
            set s11_max [expr {max($s11_max, $s11_db)}]
            set s22_max [expr {max($s22_max, $s22_db)}]
        }
    }
    if {!$in_band} {
        error "$path: no row lies in the band $flo to $fhi Hz"
    }

    # Centre values
    set position [bracket $frequencies $fc]
    if {$position eq ""} {
        error "$path: centre frequency $fc Hz lies outside the sweep\
            [lindex $frequencies 0] to [lindex $frequencies end] Hz"
    }
    lassign $position i j weight
    foreach index [list $i $j] {
        set f [lindex $frequencies $index]
        set a [lindex $s11 $index]
        lappend s21_levels [db20 "S21 at $f Hz" [c_abs [lindex $s21 $index]]]
        if {[catch {c_div [c_add {1.0 0.0} $a] [c_sub {1.0 0.0} $a]} ratio]} {
            error "$path: S11 is 1 at $f Hz, the input impedance is infinite"
        }
        set zin [c_mul [list $z0 0.0] $ratio]
        lappend zin_real [lindex $zin 0]
        lappend zin_imaginary [lindex $zin 1]
    }
    set pick [list 0 1 $weight]
    set s21_centre [interpolate $s21_levels $pick]
    set zin_re [interpolate $zin_real $pick]
    set zin_im [interpolate $zin_imaginary $pick]

    # Rollett mu over the sweep
    set mu_min {}
    foreach f $frequencies a $s11 b $s21 c $s12 d $s22 {
        set delta [c_sub [c_mul $a $d] [c_mul $c $b]]
        set denominator [expr {[c_abs [c_sub $d [c_mul [c_conj $a] $delta]]] + [c_abs [c_mul $c $b]]}]
        if {$denominator == 0.0} {
            error "$path: Rollett mu is undefined at $f Hz"
        }
        set mu [expr {(1.0 - [c_abs $a] ** 2) / $denominator}]
        if {$mu_min eq "" || $mu < $mu_min} {
            set mu_min $mu
        }
    }

    dict create \
        s21_min_db $s21_min \
        s11_max_db $s11_max \
        s22_max_db $s22_max \
        s21_centre_db $s21_centre \
        zin_re_ohm $zin_re \
        zin_im_ohm $zin_im \
        mu_min $mu_min
}

# NOISE FIGURE

proc meas::pick_row {path rows freq} {
    foreach row $rows {
        if {[near [lindex $row 0] $freq]} {
            return $row
        }
    }
    error "$path: no row at $freq Hz"
}

proc meas::nf_db {noise_path ac_path rs {freq {}}} {
    variable boltzmann
    variable noise_reference

    set rs [number "source resistance" $rs]
    if {$rs <= 0.0} {
        error "source resistance must be positive, got $rs"
    }

    set noise_rows [read_table $noise_path]
    require_columns $noise_path $noise_rows 2
    set ac_rows [read_table $ac_path]
    require_columns $ac_path $ac_rows 3

    if {$freq eq ""} {
        foreach path [list $noise_path $ac_path] rows [list $noise_rows $ac_rows] {
            if {[llength $rows] != 1} {
                error "$path: [llength $rows] rows where one is expected without a frequency"
            }
        }
        set noise_row [lindex $noise_rows 0]
        set ac_row [lindex $ac_rows 0]
        if {![near [lindex $noise_row 0] [lindex $ac_row 0]]} {
            error "$noise_path is at [lindex $noise_row 0] Hz but $ac_path is at [lindex $ac_row 0] Hz"
        }
    } else {
        set freq [number frequency $freq]
        set noise_row [pick_row $noise_path $noise_rows $freq]
        set ac_row [pick_row $ac_path $ac_rows $freq]
    }

    set onoise [lindex $noise_row 1]
    if {$onoise < 0.0} {
        error "$noise_path: negative noise density $onoise"
    }
    set gain_squared [expr {[lindex $ac_row 1] ** 2 + [lindex $ac_row 2] ** 2}]
    if {$gain_squared == 0.0} {
        error "$ac_path: zero gain at [lindex $ac_row 0] Hz, the noise figure is undefined"
    }

    set factor [expr {1.0 + $onoise ** 2 / (4.0 * $boltzmann * $noise_reference * $rs * $gain_squared)}]
    expr {10.0 * log10($factor)}
}

# TRANSIENT WINDOWS

proc meas::value_at {times values t} {
    set last [expr {[llength $times] - 1}]
    for {set i 0} {$i < $last} {incr i} {
        set ta [lindex $times $i]
        set tb [lindex $times $i+1]
        if {$tb > $ta && $t >= $ta && $t <= $tb} {
            set va [lindex $values $i]
            set vb [lindex $values $i+1]
            return [expr {$va + ($vb - $va) * ($t - $ta) / ($tb - $ta)}]
        }
    }
    error "no sample pair around $t s"
}

# Samples of the window [t1, t2] with interpolated ends, as a flat list of time and value.
proc meas::window {path t1 t2} {
    set t1 [number "window start" $t1]
    set t2 [number "window end" $t2]
    if {$t1 >= $t2} {
        error "window start $t1 s is not before window end $t2 s"
    }

    set rows [read_table $path]
    require_columns $path $rows 2
    set times {}
    set values {}
    set line 0
    foreach row $rows {
        incr line
        lassign $row t v
        if {$line > 1 && $t < [lindex $times end]} {
            error "$path: line $line: time goes backwards"
        }
        lappend times $t
        lappend values $v
    }
    if {$t1 < [lindex $times 0] || $t2 > [lindex $times end]} {
        error "$path: window $t1 to $t2 s lies outside the data\
            [lindex $times 0] to [lindex $times end] s"
    }

    set samples [list $t1 [value_at $times $values $t1]]
    foreach t $times v $values {
        if {$t > $t1 && $t < $t2} {
            lappend samples $t $v
        }
    }
    lappend samples $t2 [value_at $times $values $t2]
    return $samples
}

proc meas::tone {path t1 t2 freq} {
    variable samples_per_period

    set freq [number frequency $freq]
    if {$freq <= 0.0} {
        error "tone frequency must be positive, got $freq"
    }
    set samples [window $path $t1 $t2]

    # Check the longest step, not the average, because one coarse stretch already aliases the tone.
    set period [expr {1.0 / $freq}]
    set longest 0.0
    set previous [lindex $samples 0]
    foreach {t v} [lrange $samples 2 end] {
        set longest [expr {max($longest, $t - $previous)}]
        set previous $t
    }
    if {$longest > $period / $samples_per_period} {
        error "$path: a step of $longest s in the window is longer than 1/$samples_per_period\
            of the period at $freq Hz"
    }

    # Trapezoidal projection
    set omega [expr {2.0 * acos(-1.0) * $freq}]
    set real 0.0
    set imaginary 0.0
    lassign $samples ta va
    foreach {tb vb} [lrange $samples 2 end] {
        set half [expr {0.5 * ($tb - $ta)}]
        set real [expr {$real + $half * ($va * cos($omega * $ta) + $vb * cos($omega * $tb))}]
        set imaginary [expr {$imaginary - $half * ($va * sin($omega * $ta) + $vb * sin($omega * $tb))}]
        set ta $tb
        set va $vb
    }
    set span [expr {[lindex $samples end-1] - [lindex $samples 0]}]
    expr {2.0 / $span * hypot($real, $imaginary)}
}

proc meas::mean {path t1 t2} {
    set samples [window $path $t1 $t2]
    set area 0.0
    lassign $samples ta va
    foreach {tb vb} [lrange $samples 2 end] {
        set area [expr {$area + 0.5 * ($tb - $ta) * ($va + $vb)}]
        set ta $tb
        set va $vb
    }
    set span [expr {[lindex $samples end-1] - [lindex $samples 0]}]
    expr {$area / $span}
}

# DETECTOR SLOPE FIT

proc meas::slope_fit {points} {
    if {[llength $points] < 3} {
        error "slope fit needs at least 3 points, got [llength $points]"
    }

    # Normal equations
    set svv 0.0
    set svp 0.0
    set spp 0.0
    set svy 0.0
    set spy 0.0
    set powers {}
    set checked {}
    set index 0
    foreach point $points {
        incr index
        if {[llength $point] != 3} {
            error "slope fit point $index has [llength $point] values where 3 are expected"
        }
        lassign $point vdd power pad
        set vdd [number "vdd of point $index" $vdd]
        set power [number "p_out of point $index" $power]
        set pad [number "v_pad of point $index" $pad]
        lappend checked [list $vdd $power $pad]
        lappend powers $power
        set svv [expr {$svv + $vdd * $vdd}]
        set svp [expr {$svp + $vdd * $power}]
        set spp [expr {$spp + $power * $power}]
        set svy [expr {$svy + $vdd * $pad}]
        set spy [expr {$spy + $power * $pad}]
    }
    if {[llength [lsort -real -unique $powers]] < 2} {
        error "slope fit is singular, p_out takes only one value"
    }
    set determinant [expr {$svv * $spp - $svp * $svp}]
    if {$determinant <= 1e-12 * $svv * $spp} {
        error "slope fit is singular, vdd and p_out are proportional"
    }
    set k [expr {($svy * $spp - $spy * $svp) / $determinant}]
    set slope [expr {($spy * $svv - $svy * $svp) / $determinant}]
    if {$slope <= 0.0} {
        error "slope fit gives S = $slope V/W, the reading must rise with power"
    }

    # Residual
    set squares 0.0
    foreach point $checked {
        lassign $point vdd power pad
        set squares [expr {$squares + ($pad - $k * $vdd - $slope * $power) ** 2}]
    }
    dict create S $slope k $k rms [expr {sqrt($squares / [llength $checked])}]
}

# Points file of the slope bench: a title line, then frequency, vdd, port power and pad voltage.
proc meas::read_points {path} {
    variable points_title
    if {![file isfile $path]} {
        error "$path: no such file"
    }
    set channel [open $path r]
    try {
        set text [read $channel]
    } finally {
        close $channel
    }
    set lines [split [string trimright $text] \n]
    if {[string trim [lindex $lines 0]] ne $points_title} {
        error "$path: line 1 is not \"$points_title\""
    }

    set points {}
    set line 1
    foreach text_line [lrange $lines 1 end] {
        incr line
        set tokens [regexp -all -inline {\S+} $text_line]
        if {[llength $tokens] != 4} {
            error "$path: line $line: [llength $tokens] columns where 4 are expected"
        }
        set values {}
        foreach token $tokens name {frequency vdd power pad} {
            if {[catch {number $name $token} value]} {
                error "$path: line $line: $value"
            }
            lappend values $value
        }
        lassign $values frequency vdd power pad
        if {$frequency <= 0.0 || $vdd <= 0.0 || $power < 0.0} {
            error "$path: line $line: frequency and vdd must be positive and power not negative"
        }
        lappend points $values
    }
    if {[llength $points] == 0} {
        error "$path: no points below the title line"
    }
    return $points
}

# Error of published values against a fit, each as a magnitude in percent of the fit.
proc meas::slope_errors {fit published} {
    set errors {}
    foreach key {S k} {
        set fitted [dict get $fit $key]
        set value [number "published $key" [dict get $published $key]]
        if {$fitted == 0.0} {
            error "fitted $key is zero, its error is undefined"
        }
        dict set errors $key [expr {100.0 * abs($value - $fitted) / abs($fitted)}]
    }
    return $errors
}

# WORST BAND

proc meas::worst_band {values} {
    if {[catch {dict size $values} size]} {
        error "worst band needs a dict of band and gain, got \"$values\""
    }
    if {$size == 0} {
        error "worst band needs at least one band"
    }
    set worst {}
    dict for {band gain} $values {
        set gain [number "gain of band $band" $gain]
        if {$worst eq "" || $gain < [lindex $worst 1]} {
            set worst [list $band $gain]
        }
    }
    return $worst
}

# LINEARITY

proc meas::iip3_dbm {pin_dbm a_fund a_im3} {
    set pin_dbm [number "input power" $pin_dbm]
    set a_fund [number "fundamental amplitude" $a_fund]
    set a_im3 [number "third-order amplitude" $a_im3]
    if {!($a_fund > $a_im3 && $a_im3 > 0.0)} {
        error "IIP3 needs a fundamental above a positive third-order product,\
            got $a_fund and $a_im3"
    }
    expr {$pin_dbm + 10.0 * log10($a_fund / $a_im3)}
}

# TEST READ

# The whole text of a file, or an error that names what it should have been.
proc meas::text_of {path what} {
    if {![file readable $path]} {
        error "$what $path is missing"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc meas::read_slope {path} {
    set text [text_of $path "slope file"]
    if {![regexp -line {^\.param\s+det_slope=(\S+)\s+det_k=(\S+)\s*$} $text -> slope k]} {
        error "$path holds no line .param det_slope=S det_k=k"
    }
    dict create S [number det_slope $slope] k [number det_k $k]
}

# The fixed step of a read bench: its one tran line, "tran TSTEP TSTOP 0 TMAX" with TMAX in ps, ns or
# s and no uic, so that the slope bench can take the same step from the deck itself.
proc meas::fixed_step {path} {
    set text [text_of $path "bench deck"]
    set lines [regexp -all -inline -line {^\s*\.?tran\s.*$} $text]
    if {[llength $lines] != 1} {
        error "$path holds [llength $lines] tran lines, not one"
    }
    set line [string trim [lindex $lines 0]]
    if {![regexp -nocase {^\.?tran\s+\S+\s+\S+\s+0\s+([0-9.eE+-]+)(p|n)?\s*$} $line -> value unit]} {
        error "$path: \"$line\" is not tran TSTEP TSTOP 0 TMAX without uic"
    }
    set scale [dict get {"" 1.0 p 1e-12 n 1e-9} [string tolower $unit]]
    set step [expr {[number "the step of $path" $value] * $scale}]
    if {$step <= 0.0} {
        error "$path: the step $line is not positive"
    }
    return $step
}

proc meas::dbm_watts {dbm} {
    expr {1e-3 * pow(10.0, [number "power in dBm" $dbm] / 10.0)}
}

# Gain read at the pad as the tester converts it, in dB.
proc meas::read_gain_db {v_pad vdd slope k pin_dbm} {
    set reading [expr {[number "pad voltage" $v_pad] - [number k $k] * [number vdd $vdd]}]
    if {$reading <= 0.0} {
        error "the pad reads [format %.4g $v_pad] V, not above the pedestal [format %.4g [expr {$k * $vdd}]] V"
    }
    if {$slope <= 0.0} {
        error "the published slope must be positive, got $slope"
    }
    expr {10.0 * log10($reading / ($slope * [dbm_watts $pin_dbm]))}
}

# Gain from the pad with the tone on and off, in dB.
proc meas::two_read_gain_db {v_on v_off slope pin_dbm} {
    set reading [expr {[number "pad voltage with the tone" $v_on] - [number "pad voltage without the tone" $v_off]}]
    if {$reading <= 0.0} {
        error "the pad reads [format %.4g $v_on] V with the tone, not above [format %.4g $v_off] V without it"
    }
    if {[number slope $slope] <= 0.0} {
        error "the published slope must be positive, got $slope"
    }
    expr {10.0 * log10($reading / ($slope * [dbm_watts $pin_dbm]))}
}

# Transducer gain of a tone from a source of available power pin_dbm into 50 ohm.
proc meas::tone_gain_db {a_out pin_dbm {z0 50}} {
    set emf [expr {sqrt(8.0 * $z0 * [dbm_watts $pin_dbm])}]
    db20 "tone amplitude" [expr {2.0 * [number "tone amplitude" $a_out] / $emf}]
}

# Transducer gain from an AC run whose source EMF is 1 V into a matched load.
proc meas::ac_gain_db {path freq} {
    set rows [read_table $path]
    require_columns $path $rows 3
    lassign [pick_row $path $rows $freq] f real imaginary
    db20 "output at $freq Hz" [expr {2.0 * hypot($real, $imaginary)}]
}

# SETTLING

# Time after t1 at which the value last leaves the band of +-tolerance (relative) around its value at t2.
# A settling time past half the window, or a last half that moves by more than a quarter of the
# band, fails, because the value at t2 would then not be the final one.
proc meas::settle_time {times values t1 t2 tolerance} {
    set t1 [number "window start" $t1]
    set t2 [number "window end" $t2]
    set tolerance [number "settling band" $tolerance]
    if {$t1 >= $t2} {
        error "window start $t1 s is not before window end $t2 s"
    }
    if {$tolerance <= 0.0} {
        error "settling band must be positive, got $tolerance"
    }
    if {$t1 < [lindex $times 0] || $t2 > [lindex $times end]} {
        error "window $t1 to $t2 s lies outside the data [lindex $times 0] to [lindex $times end] s"
    }

    set final [value_at $times $values $t2]
    if {$final == 0.0} {
        error "the value at $t2 s is zero, a relative band is undefined"
    }
    set limit [expr {$tolerance * abs($final)}]

    # Last exit from the band
    set samples [list $t1 [value_at $times $values $t1]]
    foreach t $times v $values {
        if {$t > $t1 && $t < $t2} {
            lappend samples $t $v
        }
    }
    lappend samples $t2 $final
    set exit $t1
    set previous {}
    foreach {t v} $samples {
        if {$previous ne "" && abs($v - $final) <= $limit && abs([lindex $previous 1] - $final) > $limit} {
            lassign $previous ta va
            set edge [expr {$va > $final ? $final + $limit : $final - $limit}]
            set exit [expr {$ta + ($edge - $va) / ($v - $va) * ($t - $ta)}]
        }
        set previous [list $t $v]
    }

    # Settled check
    set half [expr {0.5 * ($t1 + $t2)}]
    if {$exit > $half} {
        error "not settled to [expr {100.0 * $tolerance}]% in the first half of the window $t1 to $t2 s,\
            last exit at $exit s"
    }
    set drift 0.0
    foreach {t v} $samples {
        if {$t >= $half} {
            set drift [expr {max($drift, abs($v - $final))}]
        }
    }
    if {$drift > 0.25 * $limit} {
        error "moves by [format %.3g [expr {100.0 * $drift / abs($final)}]]% of its final value\
            over the last half of the window $t1 to $t2 s"
    }
    expr {$exit - $t1}
}
