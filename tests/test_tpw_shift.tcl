#!/usr/bin/env tclsh
# Tests of tools/tpw_shift.tcl on logs written here.

set root [file normalize [file join [file dirname [info script]] ..]]
set tool [file join $root tools tpw_shift.tcl]
set folder [file join $root build tests tpw_shift]
file mkdir $folder
set failed 0

proc write {name text} {
    global folder
    set path [file join $folder $name]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $path
}

proc check {name condition} {
    global failed
    if {$condition} {
        puts "ok   $name"
    } else {
        incr failed
        puts "FAIL $name"
    }
}

set quiet [write quiet.log "window 4 start_ms=2.1000 valid=1\nerror_pct = -0.2\ntpw_us = 547.93\nexpected_us = 550\n"]
set noisy [write noisy.log "error_pct = -0.1\ntpw_us = 548.43\n"]
set garbled [write garbled.log "tpw_us = nan\n"]
set empty [write empty.log ""]

set status [catch {exec tclsh $tool $quiet $noisy 2>@1} output]
check "known shift" [expr {!$status && [regexp -line {^shift_us = 0\.5$} $output]}]
set status [catch {exec tclsh $tool $noisy $quiet 2>@1} output]
check "sign follows the order" [expr {!$status && [regexp -line {^shift_us = -0\.5$} $output]}]
check "garbled value fails" [catch {exec tclsh $tool $quiet $garbled 2>@1}]
check "missing figure fails" [catch {exec tclsh $tool $empty $quiet 2>@1}]
check "missing file fails" [catch {exec tclsh $tool $quiet [file join $folder none.log] 2>@1}]

exit [expr {$failed > 0}]
