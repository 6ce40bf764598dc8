#!/usr/bin/env tclsh
# Tests of the readers in tools/datasheet_plots.tcl on the run folders in tests/cases/datasheet_spec.

set root [file normalize [file join [file dirname [info script]] ..]]
set argv0 test
source [file join $root tools datasheet_plots.tcl]
set spec [file join $root tests cases datasheet_spec]
set passed 0
set failed 0

proc check {name script expected} {
    global passed failed
    if {[catch {uplevel 1 $script} result]} {set result "error: $result"}
    if {[string match $expected $result]} {
        incr passed
        puts "ok   $name"
    } else {
        incr failed
        puts "FAIL $name: got {$result}, expected {$expected}"
    }
}

# known answer, sorted by input, discarded window left out, error as Tpw minus expected
check errors_known {
    set rows {}
    foreach row [datasheet_plots::errors [file join $spec linearity tt post.log]] {
        lappend rows [lmap value $row {format %.3f $value}]
    }
    set rows
} {{30.000 100.500 0.500} {75.000 249.000 -1.000} {300.000 998.000 -2.000}}

check temperatures_sorted {
    datasheet_plots::temperatures [file join $spec drift tt command.log]
} {{10 551.0} {20 548.0} {30 547.0}}

# garbled, short and missing inputs must fail
check garbled_input {datasheet_plots::errors [file join $spec linearity fast_hot post.log]} {error: *without input_mv*}
check one_temperature {datasheet_plots::temperatures [file join $spec drift fast_hot command.log]} {error: *fewer than two*}
check missing_file {datasheet_plots::errors [file join $spec linearity missing post.log]} {error: *no such file*}
check main_stops_on_garbled {datasheet_plots::main $spec [file join $root build plots_test]} {error: *fast_hot*}

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
