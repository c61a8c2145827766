proc fail {message} {
    puts stderr "[file tail $::argv0]: $message"
    exit 1
}

# FILES

proc write_text {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

proc read_text {path} {
    if {![file isfile $path]} {
        fail "$path: no such file"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# The top level of cells/gailna.sp without its includes, which the netlist replaces.
proc top_cell {path} {
    set cell {}
    set inside 0
    foreach line [split [read_text $path] \n] {
        if {[regexp -nocase {^\.subckt\s+gailna\s} $line]} {
            set inside 1
        }
        if {$inside} {
            lappend cell $line
        }
        if {$inside && [regexp -nocase {^\.ends\s+gailna\s*$} $line]} {
            return [join $cell \n]\n
        }
    }
    fail "$path holds no complete .subckt gailna"
}

# Deck from a template: includes point at the files in the global includes, settings follow the title line.
proc make_deck {template name settings {substitutions {}} {extra {}}} {
    global dir includes
    set text [read_text $template]
    foreach {file path} $includes {
        set text [string map [list ".include $file" ".include $path"] $text]
    }
    set text [string map $substitutions $text]
    set lines {}
    dict for {key value} $settings {
        lappend lines ".param $key=$value" ".csparam $key=$value"
    }
    lappend lines {*}$extra
    set split [string first \n $text]
    set deck [file join $dir $name.sp]
    write_text $deck "[string range $text 0 $split][join $lines \n]\n[string range $text $split+1 end]"
    return $deck
}

# Run one deck in the run folder. ngspice exits 0 on most errors, so its log is read too.
proc spice {deck outputs} {
    global dir
    foreach output $outputs {
        file delete [file join $dir $output]
    }
    set log [file rootname $deck].log
    set here [pwd]
    cd $dir
    set status [catch {exec ngspice -b $deck > $log 2>@1}]
    cd $here
    set text [read_text $log]
    if {$status} {
        fail "ngspice failed on [file tail $deck], see $log"
    }
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*(error|fatal)\b|timestep too small|aborted|no such vector|failed|cannot open|unable to open|undefined parameter} $line]} {
            fail "[file tail $deck]: [string trim $line]"
        }
    }
    foreach output $outputs {
        if {![file isfile [file join $dir $output]]} {
            fail "[file tail $deck] wrote no $output"
        }
    }
}

proc keep {from to} {
    global dir
    file rename -force [file join $dir $from] [file join $dir $to]
}

proc dbm_emf {dbm} {
    expr {sqrt(8.0 * 50.0 * [meas::dbm_watts $dbm])}
}
