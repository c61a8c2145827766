source [file join [file dirname [file dirname [file normalize [info script]]]] meas meas.tcl]

if {[llength $argv] != 2} {
    puts stderr "usage: tclsh tools/slope.tcl DECK OUT_FILE"
    exit 1
}
lassign $argv deck out_file
set root [file dirname [file dirname [file normalize [info script]]]]
set deck [file normalize $deck]
set pdk [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : "/opt/pdk"}]
set work [file join $root build slope]
file delete -force $work
file mkdir $work

set vdd 1.2
set frequencies {0.95e9 2.0e9}
set amplitudes {0 0.03 0.053 0.075 0.106}

# START-UP FILE
set channel [open [file join $work .spiceinit] w]
puts $channel "set num_threads=1"
puts $channel "set ng_nomodcheck"
foreach model [lsort [glob [file join $pdk ihp-sg13g2 libs.tech ngspice osdi *.osdi]]] {
    puts $channel "osdi $model"
}
close $channel

set channel [open $deck r]
set text [read $channel]
close $channel
set text [string map [list ".include ../" ".include [file dirname [file dirname $deck]]/"] $text]
if {![regexp -line {^\.param .*\mfreq=} $text] || ![regexp -line {^\.param .*\mamp=} $text]} {
    puts stderr "$deck sets no .param freq and amp"
    exit 1
}

# POINTS
set points {}
set table [open [file join $work points.txt] w]
foreach frequency $frequencies {
    foreach amplitude $amplitudes {
        set folder [file join $work [format "f%g_a%g" $frequency $amplitude]]
        file mkdir $folder
        file copy [file join $work .spiceinit] $folder
        regsub -all -line {(^\.param .*\m)freq=\S+} $text "\\1freq=$frequency" point
        regsub -all -line {(^\.param .*\m)amp=\S+} $point "\\1amp=$amplitude" point
        regsub -all -line {(^\.param .*\m)vdd=\S+} $point "\\1vdd=$vdd" point
        set channel [open [file join $folder slope.sp] w]
        puts -nonewline $channel $point
        close $channel

        set here [pwd]
        cd $folder
        set status [catch {exec ngspice -b slope.sp > run.log 2>@1}]
        cd $here
        set channel [open [file join $folder run.log] r]
        set log [read $channel]
        close $channel
        if {$status || [regexp -nocase -line {^.*(error|failed|too small).*$} $log line]} {
            puts stderr "ngspice failed at $frequency Hz, $amplitude V: [string trim [expr {[info exists line] ? $line : "exit status"}]]"
            exit 1
        }

        # Port power from the tone at rfout over its last 20 ns, pad over the last 200 ns.
        set rows [meas::read_table [file join $folder pad.txt]]
        set stop [lindex $rows end 0]
        set pad [meas::mean [file join $folder pad.txt] [expr {$stop - 200e-9}] $stop]
        if {$amplitude == 0} {
            set power 0.0
        } else {
            set tone [meas::tone [file join $folder rfout.txt] [expr {$stop - 20e-9}] $stop $frequency]
            set power [expr {$tone * $tone / 100.0}]
        }
        puts $table "$vdd $power $pad"
        lappend points [list $vdd $power $pad]
        puts [format "%-8s %6.3f V  port %8.3f uW  pad %8.4f V" [format %gGHz [expr {$frequency / 1e9}]] $amplitude [expr {$power * 1e6}] $pad]
    }
}
close $table

if {[catch {exec [info nameofexecutable] [file join $root meas slope.tcl] [file join $work points.txt] $out_file} result]} {
    puts stderr $result
    exit 1
}
puts $result
