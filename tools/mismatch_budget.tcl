source [file join [file dirname [file normalize [info script]]] .. meas meas.tcl]

namespace eval budget {
    variable models {sg13_lv_nmos sg13_lv_pmos rppd rsil rhigh}
}

# GROUPS
# One group a line: name, subcircuit, then instance names (glob patterns). A group may take
# several lines. Lines from '#' on are comments.
proc budget::read_groups {path} {
    set f [open $path r]
    set text [read $f]
    close $f
    set groups {}
    set line 0
    foreach row [split $text "\n"] {
        incr line
        set row [string trim [regsub {#.*$} $row ""]]
        if {$row eq ""} {
            continue
        }
        set instances [lassign $row name subckt]
        if {$subckt eq "" || [llength $instances] == 0} {
            error "$path: line $line: a group needs a name, a subcircuit and instances"
        }
        dict lappend groups $name [list $subckt $instances]
    }
    if {[dict size $groups] == 0} {
        error "$path: no group"
    }
    return $groups
}

proc budget::in_group {members subckt instance} {
    foreach member $members {
        lassign $member group_subckt patterns
        if {$group_subckt ne $subckt} {
            continue
        }
        foreach pattern $patterns {
            if {[string match -nocase $pattern $instance]} {
                return 1
            }
        }
    }
    return 0
}

# Turns the mismatch off on every device instance outside the group. Capacitors keep
# theirs, because the kit's capacitor takes mm_ok as a local parameter, and no DC figure moves with them.
proc budget::netlist_for {text members} {
    variable models
    set out {}
    set subckt ""
    set touched 0
    foreach row [split $text "\n"] {
        set words [regexp -all -inline {\S+} $row]
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt"} {
            set subckt [lindex $words 1]
        } elseif {$first eq ".ends"} {
            set subckt ""
        } elseif {[string index $first 0] eq "x"} {
            set device 0
            foreach word $words {
                if {[lsearch -exact $models [string tolower $word]] >= 0} {
                    set device 1
                    break
                }
            }
            if {$device && ![in_group $members $subckt [lindex $words 0]]} {
                append row " mm_ok=0"
                incr touched
            }
        }
        lappend out $row
    }
    if {$touched == 0} {
        error "no device instance found to hold nominal"
    }
    return [join $out "\n"]
}

proc budget::with_seed {text seed} {
    set count [regsub -all -line {^(\.option\s+seed=)\d+} $text "\\1$seed" text]
    if {$count != 1} {
        error "the deck holds $count seed options, not one"
    }
    return $text
}

proc budget::figure_in {log name} {
    foreach row [split $log "\n"] {
        if {[regexp "^\\s*$name\\s*=\\s*(\\S+)" $row -> value]} {
            return [meas::number $name $value]
        }
    }
    error "no $name in the log"
}

proc budget::stats {values} {
    set n [llength $values]
    if {$n < 2} {
        error "need two samples or more, got $n"
    }
    set sum 0.0
    foreach v $values {
        set sum [expr {$sum + $v}]
    }
    set mean [expr {$sum / $n}]
    set square 0.0
    foreach v $values {
        set square [expr {$square + ($v - $mean) ** 2}]
    }
    set sigma [expr {sqrt($square / ($n - 1))}]
    if {$mean == 0.0} {
        error "the mean is zero"
    }
    return [list $mean $sigma [expr {100.0 * $sigma / abs($mean)}]]
}

# RUNS
proc budget::run_all {jobs parallel} {
    variable running 0
    variable failed {}
    set queue $jobs
    while {[llength $queue] > 0 || $running > 0} {
        while {$running < $parallel && [llength $queue] > 0} {
            set queue [lassign $queue folder]
            set pipe [open "|sh -c {cd $folder && ngspice -b run.sp > run.log 2>&1}" r]
            fconfigure $pipe -blocking 0
            fileevent $pipe readable [list budget::done $pipe $folder]
            incr running
        }
        vwait budget::running
    }
    if {[llength $failed] > 0} {
        error "ngspice failed in [join $failed {, }]"
    }
}

proc budget::done {pipe folder} {
    variable running
    variable failed
    read $pipe
    if {![eof $pipe]} {
        return
    }
    fconfigure $pipe -blocking 1
    if {[catch {close $pipe}]} {
        lappend failed $folder
    }
    incr running -1
}

proc budget::main {argv} {
    if {[llength $argv] != 6} {
        error "usage: tclsh tools/mismatch_budget.tcl RUN_FOLDER GROUPS FIGURE SAMPLES JOBS OUT"
    }
    lassign $argv run groups_path figure samples parallel out
    set samples [meas::number samples $samples]
    set parallel [meas::number jobs $parallel]
    set groups [read_groups $groups_path]
    foreach name {run.sp cells.spice} {
        if {![file readable [file join $run $name]]} {
            error "$run holds no $name"
        }
    }

    # The sign-off tool keeps the simulator's start-up file, which loads the device models, three levels up.
    set init [file join [file dirname [file dirname [file dirname [file normalize $run]]]] spice .spiceinit]
    if {![file readable $init]} {
        error "no $init beside the run"
    }
    set f [open [file join $run run.sp] r]
    set deck [read $f]
    close $f
    set f [open [file join $run cells.spice] r]
    set cells [read $f]
    close $f

    set jobs {}
    dict set groups all {}
    dict for {name members} $groups {
        if {$name eq "all"} {
            set netlist $cells
        } else {
            set netlist [netlist_for $cells $members]
        }
        for {set seed 1} {$seed <= $samples} {incr seed} {
            set folder [file join $out $name $seed]
            file mkdir $folder
            set f [open [file join $folder run.sp] w]
            puts $f [with_seed $deck $seed]
            close $f
            set f [open [file join $folder cells.spice] w]
            puts $f $netlist
            close $f
            file copy -force $init [file join $folder .spiceinit]
            lappend jobs $folder
        }
    }
    run_all $jobs $parallel

    set all_sigma 0.0
    set sum_square 0.0
    puts [format "%-12s %10s %10s %8s" group mean sigma "sigma %"]
    dict for {name members} $groups {
        set values {}
        for {set seed 1} {$seed <= $samples} {incr seed} {
            set f [open [file join $out $name $seed run.log] r]
            set log [read $f]
            close $f
            lappend values [figure_in $log $figure]
        }
        lassign [stats $values] mean sigma percent
        puts [format "%-12s %10.4g %10.4g %8.2f" $name $mean $sigma $percent]
        if {$name eq "all"} {
            set all_sigma $percent
        } else {
            set sum_square [expr {$sum_square + $percent ** 2}]
        }
    }
    puts [format "%-12s %10s %10s %8.2f" "root sum" "" "" [expr {sqrt($sum_square)}]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    try {
        budget::main $argv
    } on error message {
        puts stderr $message
        exit 1
    }
}
