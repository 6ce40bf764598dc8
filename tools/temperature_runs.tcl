#!/usr/bin/env tclsh
# usage: tclsh tools/temperature_runs.tcl [-trim TEMPERATURE] DECK TEMPERATURE ...
# Runs a pulse deck once for each temperature in $SIGNOFF_DIR, with the sign-off header and
# netlist, and leaves wave_TEMPERATURE.txt there. The sequencer's co-simulation does not
# survive a reset inside one ngspice session, so every temperature gets a session of its own.
# With -trim, a short first run at that temperature finds the sensor trim of
# bench/pulse_run.spice, and every later run holds it.

proc read_deck {path} {
    if {[catch {inline_deck $path} text]} {fail $text}
    return $text
}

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
foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST PDK_ROOT} {
    if {![info exists ::env($name)]} {fail "$name is not set"}
}
set root [pwd]
source [file join [file dirname [info script]] deck_include.tcl]
set folder $::env(SIGNOFF_DIR)


set lines [split [read_deck $deck] \n]
set body [join [lrange $lines 1 end] \n]

# ngspice lowers the case of a path in sim_args, so the logic is linked into the run folder
set logic [file join $root build cosim pamtri_sequencer.vvp]
if {![file isfile $logic]} {fail "$logic is not built"}
file delete [file join $folder sequencer.vvp]
file link -symbolic [file join $folder sequencer.vvp] $logic
set body [string map [list "\$ROOT/build/cosim/pamtri_sequencer.vvp" ./sequencer.vvp] $body]

set cells [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell spice sg13g2_stdcell.spice]

# one ngspice session; returns its log
proc run_deck {name temperature settings} {
    global deck body folder root cells
    set text "* [file rootname [file tail $deck]] at $temperature C\n"
    append text ".include $::env(SIGNOFF_HEADER)\n.include $::env(SIGNOFF_NETLIST)\n.include $cells\n"
    set run [string map [list ".control\n" ".control\noption temp=$temperature\n$settings" \
        "wrdata wave.txt" "wrdata wave_$name.txt"] $body]
    if {![string match "*option temp=$temperature*" $run] || ![string match "*wave_$name.txt*" $run]} {
        fail "$deck has no .control block or no 'wrdata wave.txt'"
    }
    append text $run
    set path [file join $folder run_$name.sp]
    set output [open $path w]
    puts $output $text
    close $output

    set log [file join $folder run_$name.log]
    cd $folder
    set status [catch {exec -ignorestderr ngspice -b $path >& $log} message]
    cd $root
    if {$status} {
        fail "ngspice at $temperature C: $message (see $log)"
    }
    set handle [open $log r]
    set text [read $handle]
    close $handle
    foreach line [split $text \n] {
        if {[regexp {^\s*(Error|ERROR|Fatal)|Timestep too small|simulation\(s\) aborted|Message: .*(failed to|cannot open|mismatched)} $line]} {
            fail "ngspice at $temperature C: [string trim $line] (see $log)"
        }
    }
    return $text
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
