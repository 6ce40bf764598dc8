#!/usr/bin/env tclsh
# usage: tclsh tools/tpw_shift.tcl REFERENCE_LOG LOG
# Prints the Tpw of each pulse_width.tcl log and the shift of the second against the first.

proc fail {message} {
    puts stderr "tpw_shift: $message"
    exit 1
}

proc tpw {path} {
    if {[catch {open $path r} handle]} {fail "cannot read $path"}
    set text [read $handle]
    close $handle
    if {![regexp -line {^\S+ = (\S+)$} [lsearch -inline -regexp [split $text \n] {^tpw_us = }] -> value]
            || ![string is double -strict $value]} {
        fail "$path has no tpw_us"
    }
    return $value
}

if {[llength $argv] != 2} {fail "usage: tclsh tools/tpw_shift.tcl REFERENCE_LOG LOG"}
lassign $argv reference_log log
set reference [tpw $reference_log]
set value [tpw $log]
puts "reference_tpw_us = $reference"
puts "tpw_us = $value"
puts [format "shift_us = %.4g" [expr {$value - $reference}]]
