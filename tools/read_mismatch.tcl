source [file join [file dirname [file dirname [file normalize [info script]]]] meas meas.tcl]

set usage "usage: tclsh tools/read_mismatch.tcl RUN_DIR SAMPLES OUT_FILE CORNER VDD \[CORNER VDD ...\] \[--crossings RUN_DIR CORNER VDD \[CORNER VDD ...\]\]"
set split [lsearch -exact $argv --crossings]
set main [expr {$split < 0 ? $argv : [lrange $argv 0 [expr {$split - 1}]]}]
set crossing [expr {$split < 0 ? {} : [lrange $argv [expr {$split + 1}] end]}]
if {[llength $main] < 5 || [llength $main] % 2 == 0
        || ($split >= 0 && ([llength $crossing] < 3 || [llength $crossing] % 2 == 0))} {
    puts stderr $usage
    exit 1
}
set run [lindex $main 0]
set count [lindex $main 1]
set out_file [lindex $main 2]
set root [file dirname [file dirname [file normalize [info script]]]]
set crossings_file [file join $root crossings crossings.toml]
set limits {tt 1.5 ss_hot 2.5 ss_cold 2.5 ff_cold 2.5 ff_hot 2.5}
set two_limit 1.0
set bands {read_lo 0.95 read_hi 2.0}

# Corner, supply, run folder, configuration and limits of each section
set sections {}
foreach {corner vdd} [lrange $main 3 end] {
    lappend sections [dict create corner $corner vdd $vdd run $run config signoff/gailna.toml]
}
foreach {corner vdd} [lrange $crossing 1 end] {
    lappend sections [dict create corner $corner vdd $vdd run [lindex $crossing 0] \
        config crossings/crossings.toml]
}

# Tables of a TOML file, each a dict of its keys with the table's header as _table. Every line
# must be a comment, a header or a one-line key = value; a quoted value loses its quotes.
proc toml_tables {path} {
    if {![file isfile $path]} {
        error "$path: no such file"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set tables {}
    set table {_table {}}
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {[regexp {^\[+([\w.]+)\]+$} $line -> header]} {
            lappend tables $table
            set table [dict create _table $header]
        } elseif {[regexp {^(\w+) = "([^"]*)"$} $line -> key value]
                || [regexp {^(\w+) = (\S.*)$} $line -> key value]} {
            dict set table $key $value
        } else {
            error "$path:$number: unparsed line: $line"
        }
    }
    lappend tables $table
}

# Supply and one- and two-reading limits of each bench at a crossing, from the crossings file
proc crossing_limits {path corner} {
    set tables [toml_tables $path]
    set vdd ""
    foreach table $tables {
        if {[dict get $table _table] eq "corner" && [dict exists $table name]
                && [dict get $table name] eq $corner && [dict exists $table vdd]} {
            set vdd [meas::number "vdd of $corner" [dict get $table vdd]]
        }
    }
    if {$vdd eq ""} {
        error "$path: no crossing $corner"
    }
    set found [dict create vdd $vdd]
    foreach table $tables {
        if {[dict get $table _table] ne "spec" || ![dict exists $table figure]
                || ![dict exists $table max]} {
            continue
        }
        # A row held to some corners, some parameters or samples is not the crossing's nominal row
        set narrowed 0
        foreach key {corners at samples stretch} {
            if {[dict exists $table $key]} {
                set narrowed 1
            }
        }
        if {$narrowed} {
            continue
        }
        if {[regexp {^(read_lo|read_hi)\.(err_db|err_two_db)$} [dict get $table figure] -> bench figure]} {
            dict set found $bench $figure [meas::number "max of [dict get $table name]" [dict get $table max]]
        }
    }
    foreach bench {read_lo read_hi} {
        foreach figure {err_db err_two_db} {
            if {![dict exists $found $bench $figure]} {
                error "$path: no row of $bench.$figure"
            }
        }
    }
    return $found
}

proc figures {path} {
    if {![file isfile $path]} {
        error "$path: no such file"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set values {}
    foreach line [split $text \n] {
        if {[regexp {^(\w+) = (\S+)$} [string trim $line] -> name value]} {
            dict set values $name [meas::number $name $value]
        }
    }
    foreach name {s21_db pad_v gain_read_db err_db} {
        if {![dict exists $values $name]} {
            error "$path: no $name"
        }
    }
    return $values
}

# Mean, sample sigma, least and greatest
proc statistics {values} {
    set n [llength $values]
    if {$n == 0} {
        error "no values"
    }
    set mean [expr {[tcl::mathop::+ {*}$values] / double($n)}]
    set squares 0.0
    foreach value $values {
        set squares [expr {$squares + ($value - $mean) ** 2}]
    }
    list $mean [expr {$n > 1 ? sqrt($squares / ($n - 1)) : 0.0}] \
        [tcl::mathfunc::min {*}$values] [tcl::mathfunc::max {*}$values]
}

# Sample and value of the greatest entry of a sample-value dict
proc worst {values} {
    set found {}
    dict for {sample value} $values {
        if {$found eq "" || $value > [lindex $found 1]} {
            set found [list $sample $value]
        }
    }
    return $found
}

try {
    if {![string is integer -strict $count] || $count < 2} {
        error "SAMPLES must be an integer of 2 or more"
    }
    set slope [meas::read_slope [file join $root benches slope.inc]]
    set checked {}
    foreach section $sections {
        set corner [dict get $section corner]
        set vdd [meas::number vdd [dict get $section vdd]]
        if {$corner in [lmap done $checked {dict get $done corner}]} {
            error "corner $corner is given twice"
        }
        if {[dict get $section config] eq "signoff/gailna.toml"} {
            if {![dict exists $limits $corner]} {
                error "no read limit for corner $corner"
            }
            foreach bench {read_lo read_hi} {
                dict set section limit $bench err_db [dict get $limits $corner]
                dict set section limit $bench err_two_db $two_limit
            }
        } else {
            set found [crossing_limits $crossings_file $corner]
            if {abs([dict get $found vdd] - $vdd) > 1e-9} {
                error "crossing $corner runs at [dict get $found vdd] V, not $vdd V"
            }
            dict set section limit [dict remove $found vdd]
        }
        lappend checked $section
    }
    set sections $checked
} on error message {
    puts stderr $message
    exit 1
}

# RESULTS
# A sample without a result is recorded as missing and makes the run fail after the document is written.
set missing 0
set results {}
foreach section $sections {
    set corner [dict get $section corner]
    dict for {bench frequency} $bands {
        for {set sample 1} {$sample <= $count} {incr sample} {
            set path [file join [dict get $section run] spec $bench ${corner}_sample_$sample post.log]
            if {[catch {figures $path} values]} {
                puts stderr $values
                dict set results $corner $bench $sample {}
                incr missing
            } else {
                dict set results $corner $bench $sample $values
            }
        }
    }
}

# DOCUMENT
set commands {}
foreach config {signoff/gailna.toml crossings/crossings.toml} {
    set names [lmap section $sections {
        expr {[dict get $section config] eq $config ? [dict get $section corner] : [continue]}
    }]
    if {[llength $names]} {
        lappend commands "`signoff sim $config read_lo read_hi --corner [join $names ,] --samples $count`"
    }
}
set lines {}
lappend lines "Generated by make read-mismatch (tools/read_mismatch.tcl) from [join $commands " and "] on the extracted core. Do not edit."
lappend lines ""
lappend lines "# Test read over the mismatch set"
lappend lines ""
lappend lines "Each sample is one mismatch draw with its own seed, read with the published slope S = [format %.5g [dict get $slope S]] V/W and k = [format %.5g [dict get $slope k]]. The one-reading error is the gain read as (V_on - k vdd) / (S P_in) less the transistor S21, and the two-reading error the gain read as (V_on - V_off) / (S P_in) less S21. The signed error is read less S21. The reading is V_on less k vdd."
foreach section $sections {
    set corner [dict get $section corner]
    set vdd [dict get $section vdd]
    lappend lines ""
    lappend lines "## $corner, $vdd V"
    lappend lines ""
    lappend lines "| Band | Procedure | Samples | Worst error (dB) | Sample | Signed mean (dB) | Sigma (dB) | Mean magnitude plus 3 sigma (dB) | Signed error, least to greatest (dB) | Reading, least to greatest (mV) | Limit (dB) | Over the limit |"
    lappend lines "|---|---|---|---|---|---|---|---|---|---|---|---|"
    dict for {bench frequency} $bands {
        set pedestal [expr {[dict get $slope k] * $vdd}]
        set one_limit [dict get $section limit $bench err_db]
        set two_limit [dict get $section limit $bench err_two_db]
        foreach {procedure gain_name error_name row_limit} [list one gain_read_db err_db $one_limit two gain_two_db err_two_db $two_limit] {
            set errors {}
            set signed {}
            set readings {}
            dict for {sample values} [dict get $results $corner $bench] {
                if {$values eq "" || ![dict exists $values $error_name]} {
                    continue
                }
                dict set errors $sample [dict get $values $error_name]
                lappend signed [expr {[dict get $values $gain_name] - [dict get $values s21_db]}]
                lappend readings [expr {1000.0 * ([dict get $values pad_v] - $pedestal)}]
            }
            if {[dict size $errors] == 0} {
                if {$procedure eq "one"} {
                    lappend lines "| $frequency GHz | one reading | 0 of $count | no result | | | | | | | $row_limit | |"
                }
                continue
            }
            lassign [worst $errors] worst_sample worst_error
            lassign [statistics $signed] mean sigma signed_low signed_high
            lassign [statistics $readings] - - reading_low reading_high
            set over 0
            foreach error [dict values $errors] {
                if {$error > $row_limit} {
                    incr over
                }
            }
            lappend lines [format "| %s GHz | %s | %d of %d | %.3f | %d | %+.3f | %.3f | %.3f | %+.3f to %+.3f | %.1f to %.1f | %s | %d |" \
                $frequency [expr {$procedure eq "one" ? "one reading" : "two readings"}] \
                [dict size $errors] $count $worst_error $worst_sample $mean $sigma \
                [expr {abs($mean) + 3.0 * $sigma}] $signed_low $signed_high $reading_low $reading_high \
                $row_limit $over]
        }
    }
    lappend lines ""
    lappend lines "| Sample | S21 0.95 GHz (dB) | Read 0.95 GHz (dB) | Error 0.95 GHz (dB) | Two-reading error 0.95 GHz (dB) | S21 2.0 GHz (dB) | Read 2.0 GHz (dB) | Error 2.0 GHz (dB) | Two-reading error 2.0 GHz (dB) |"
    lappend lines "|---|---|---|---|---|---|---|---|---|"
    for {set sample 1} {$sample <= $count} {incr sample} {
        set row "| $sample |"
        foreach bench {read_lo read_hi} {
            set values [dict get $results $corner $bench $sample]
            if {$values eq ""} {
                append row " no result | | | |"
                continue
            }
            set mark [expr {[dict get $values err_db] > [dict get $section limit $bench err_db] ? " (over)" : ""}]
            set two ""
            if {[dict exists $values err_two_db]} {
                set two [format %.3f [dict get $values err_two_db]]
            }
            append row [format " %.3f | %.3f | %.3f%s | %s |" [dict get $values s21_db] \
                [dict get $values gain_read_db] [dict get $values err_db] $mark $two]
        }
        lappend lines $row
    }
}

set channel [open $out_file w]
puts $channel [join $lines \n]
close $channel

if {$missing} {
    puts stderr "$missing of [expr {[llength $sections] * [dict size $bands] * $count}] runs gave no result"
    exit 1
}
