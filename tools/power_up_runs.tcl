#!/usr/bin/env tclsh
# usage: tclsh tools/power_up_runs.tcl [-band MV] DECK TAP:TEMPERATURE ...
# Powers the whole circuit up once for each tap code and temperature, each in an ngspice
# session of its own in $SIGNOFF_DIR with the sign-off header and netlist. Prints one line a
# run and writes them to power_up.txt there. A run that stops, or prints no figure, is
# listed as failed and makes the exit status 1, as does a run that has not settled.

proc fail {message} {
    puts stderr "power_up_runs: $message"
    exit 1
}

set band_mv 0.5
if {[lindex $argv 0] eq "-band"} {
    set band_mv [lindex $argv 1]
    set argv [lrange $argv 2 end]
    if {![string is double -strict $band_mv] || $band_mv <= 0} {fail "-band needs a width in mV"}
}
set points [lassign $argv deck]
if {$deck eq "" || [llength $points] == 0} {
    fail "usage: tclsh tools/power_up_runs.tcl \[-band MV\] DECK TAP:TEMPERATURE ..."
}
foreach point $points {
    if {![regexp {^[0-7]:-?[0-9.]+$} $point]} {fail "$point is not TAP:TEMPERATURE"}
}
set root [pwd]
source [file join [file dirname [info script]] ngspice_session.tcl]
if {[catch {session_body $deck $root} body]} {fail $body}
set folder $::env(SIGNOFF_DIR)

set figures {vos_v sensor_mv vos_band_mv sensor_follower_band_mv dual_follower_band_mv}

# one session; returns a dict of its figures, or an error with the reason
proc run_point {tap temperature} {
    global deck body folder root figures
    set name tap${tap}_[string map {- m . p} $temperature]c
    set text [session_header "[file rootname [file tail $deck]] at tap $tap and $temperature C"]
    append text [string map [list "\n.control\n" \
        "\n.param tap_code=$tap temperature=$temperature\n.control\noption temp=$temperature\n"] $body]
    set log [run_session $folder $root $name $text]
    set result {}
    foreach figure $figures {
        if {![regexp -line "^$figure = (\\S+)\$" $log -> value] || ![string is double -strict $value]} {
            error "no $figure (run_$name.log)"
        }
        dict set result $figure $value
    }
    return $result
}

set table [open [file join $folder power_up.txt] w]
set status 0
set failed 0
set unsettled 0
set header [format "%-4s %8s %9s %10s %10s %s" tap temp_c vos_v sensor_mv band_mv state]
puts $header
puts $table $header
foreach point $points {
    lassign [split $point :] tap temperature
    if {[catch {run_point $tap $temperature} result]} {
        set line [format "%-4s %8s %9s %10s %10s failed: %s" $tap $temperature - - - $result]
        set status 1
        incr failed
    } else {
        set band [tcl::mathfunc::max [dict get $result vos_band_mv] \
            [dict get $result sensor_follower_band_mv] [dict get $result dual_follower_band_mv]]
        set state [expr {$band <= $band_mv ? "settled" : "not settled"}]
        if {$band > $band_mv} {
            set status 1
            incr unsettled
        }
        set line [format "%-4s %8s %9.4f %10.1f %10.3f %s" $tap $temperature \
            [dict get $result vos_v] [dict get $result sensor_mv] $band $state]
    }
    puts $line
    puts $table $line
    flush stdout
}
close $table
puts "points = [llength $points]"
puts "failed_points = $failed"
puts "unsettled_points = $unsettled"
exit $status
