#!/usr/bin/env tclsh
# usage: tclsh tools/flow_figures.tcl CORNER_LOG ?CORNER_LOG ...?
# Prints the violations and the worst setup and hold slacks over the logs of flow/final_check.tcl.

proc fail {message} {
    puts stderr "flow_figures: $message"
    exit 1
}

set forms {
    integer {^[0-9]+$}
    real    {^-?[0-9]+(\.[0-9]*)?([eE][-+]?[0-9]+)?$}
}

# a missing, repeated or garbled line fails
proc value {text pattern form path} {
    global forms
    set values [regexp -all -inline -line -- $pattern $text]
    if {[llength $values] != 2} {
        fail "$path: [expr {[llength $values] / 2}] lines match '$pattern', one is expected"
    }
    set value [lindex $values 1]
    if {![regexp [dict get $forms $form] $value]} {
        fail "$path: '$value' is not a number"
    }
    return $value
}

if {$argc < 1} {
    fail "usage: tclsh tools/flow_figures.tcl CORNER_LOG ?CORNER_LOG ...?"
}

foreach path $argv {
    if {[catch {open $path} handle]} {
        fail "can't read $path"
    }
    set text [read $handle]
    close $handle

    set count [expr {[value $text {^drc markers: (\S+)$} integer $path]
                     + [value $text {^unrouted nets: (\S+)$} integer $path]}]
    set setup [value $text {^worst slack max (\S+)$} real $path]
    set hold  [value $text {^worst slack min (\S+)$} real $path]

    # an unconstrained block reports a slack of about 1e30
    foreach slack [list $setup $hold] {
        if {abs($slack) > 1e6} {
            fail "$path: slack $slack ns, nothing is constrained"
        }
    }
    puts [format "%s: %d violations, setup %.3f ns, hold %.3f ns" [file tail $path] $count $setup $hold]

    if {![info exists violations] || $count > $violations} { set violations $count }
    if {![info exists setup_worst] || $setup < $setup_worst} { set setup_worst $setup }
    if {![info exists hold_worst] || $hold < $hold_worst} { set hold_worst $hold }
}

puts "violations = $violations"
puts [format "setup_slack_ns = %.3f" $setup_worst]
puts [format "hold_slack_ns = %.3f" $hold_worst]
