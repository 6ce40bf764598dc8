#!/usr/bin/env tclsh
# usage: tclsh tools/temperature_runs.tcl [-trim TEMPERATURE] DECK TEMPERATURE ...
# Runs a pulse deck once for each temperature in $SIGNOFF_DIR, with the sign-off header and
# netlist, and leaves wave_TEMPERATURE.txt there. The sequencer's co-simulation does not
# survive a reset inside one ngspice session, so every temperature gets a session of its own.
# With -trim, a short first run at that temperature finds the sensor trim of
# bench/pulse_run.spice, and every later run holds it.

proc fail {message} {
    puts stderr "temperature_runs: $message"
    exit 1
}

set trim_temperature {}
if {[lindex $argv 0] eq "-trim"} {
    set trim_temperature [lindex $argv 1]
    set argv [lrange $argv 2 end]
    if {![string is double -strict $trim_temperature]} {fail "-trim needs a temperature"}
}
lassign $argv deck
set temperatures [lrange $argv 1 end]
if {$deck eq "" || [llength $temperatures] == 0} {
    fail "usage: tclsh tools/temperature_runs.tcl \[-trim TEMPERATURE\] DECK TEMPERATURE ..."
}
set root [pwd]
source [file join [file dirname [info script]] ngspice_session.tcl]
if {[catch {session_body $deck $root} body]} {fail $body}
set folder $::env(SIGNOFF_DIR)

# one ngspice session; returns its log
proc run_deck {name temperature settings} {
    global deck body folder root
    set run [string map [list ".control\n" ".control\noption temp=$temperature\n$settings" \
        "wrdata wave.txt" "wrdata wave_$name.txt"] $body]
    if {![string match "*option temp=$temperature*" $run] || ![string match "*wave_$name.txt*" $run]} {
        fail "$deck has no .control block or no 'wrdata wave.txt'"
    }
    set text [session_header "[file rootname [file tail $deck]] at $temperature C"]$run
    if {[catch {run_session $folder $root $name $text} log]} {
        fail "ngspice at $temperature C: $log"
    }
    return $log
}

set settings {}
if {$trim_temperature ne {}} {
    set text [run_deck trim $trim_temperature "set trim_only\n"]
    if {![regexp -line {^sensor_trim_mv = (\S+)$} $text -> trim_mv] || ![string is double -strict $trim_mv]} {
        fail "the trim run printed no sensor_trim_mv (see [file join $folder run_trim.log])"
    }
    puts "sensor_trim_mv = $trim_mv"
    set settings "set fixed_trim = [expr {$trim_mv / 1e3}]\n"
}

foreach temperature $temperatures {
    run_deck $temperature $temperature $settings
    if {![file isfile [file join $folder wave_$temperature.txt]]} {
        fail "ngspice at $temperature C wrote no waveform (see [file join $folder run_$temperature.log])"
    }
}
