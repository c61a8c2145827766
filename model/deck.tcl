# A failure ends every ngspice run that this script started and left running.
set running_pids {}

proc fail {message} {
    foreach id $::running_pids {
        catch {exec kill $id}
    }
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

# ngspice exits 0 on most errors, so its log is read too.
proc check_log {deck log} {
    set text [read_text $log]
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*(error|fatal)\b|timestep too small|aborted|no such vector|failed|cannot open|unable to open|undefined parameter} $line]} {
            fail "[file tail $deck]: [string trim $line]"
        }
    }
}

proc check_outputs {deck folder outputs} {
    foreach output $outputs {
        if {![file isfile [file join $folder $output]]} {
            fail "[file tail $deck] wrote no $output"
        }
    }
}

# Run one deck in the run folder.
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
    if {$status} {
        fail "ngspice failed on [file tail $deck], see $log"
    }
    check_log $deck $log
    check_outputs $deck $dir $outputs
}

# Start a deck in a folder of its own beside it, so that runs in parallel keep their outputs apart.
# Each run is one ngspice on one thread.
proc spice_start {deck} {
    set folder [file rootname $deck]
    file delete -force $folder
    file mkdir $folder
    set here [pwd]
    cd $folder
    set channel [open [list | ngspice -b $deck >& [file join $folder run.log]] w]
    cd $here
    lappend ::running_pids {*}[pid $channel]
    list $channel $deck $folder
}

proc spice_finish {started outputs} {
    lassign $started channel deck folder
    set ids [pid $channel]
    set status [catch {close $channel}]
    set others {}
    foreach id $::running_pids {
        if {$id ni $ids} {
            lappend others $id
        }
    }
    set ::running_pids $others
    if {$status} {
        fail "ngspice failed on [file tail $deck], see [file join $folder run.log]"
    }
    check_log $deck [file join $folder run.log]
    check_outputs $deck $folder $outputs
    return $folder
}

proc keep {from to} {
    global dir
    file rename -force [file join $dir $from] [file join $dir $to]
}

proc dbm_emf {dbm} {
    expr {sqrt(8.0 * 50.0 * [meas::dbm_watts $dbm])}
}
