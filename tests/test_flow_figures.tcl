#!/usr/bin/env tclsh
# Tests of tools/flow_figures.tcl on the corner logs in tests/cases.

set root [file normalize [file join [file dirname [info script]] ..]]
set tool [file join $root tools flow_figures.tcl]
set cases [file join $root tests cases]
set failed 0

proc run {args} {
    global tool cases
    set paths {}
    foreach name $args { lappend paths [file join $cases $name] }
    set status [catch {exec tclsh $tool {*}$paths 2>@1} output]
    return [list $status $output]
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

proc figures {output} {
    return [regexp -all -inline -line {^\S+ = \S+$} $output]
}

# the worst setup is the slow corner's, the worst hold the fast corner's
set expected [list "violations = 3" "setup_slack_ns = 12.345" "hold_slack_ns = -0.250"]
lassign [run flow_slow.log flow_fast.log] status output
check "known answer, slow corner first" [expr {!$status && [figures $output] eq $expected}]
lassign [run flow_fast.log flow_slow.log] status output
check "known answer, fast corner first" [expr {!$status && [figures $output] eq $expected}]

lassign [run flow_fast.log] status output
check "one corner" [expr {!$status && [figures $output] eq [list "violations = 0" "setup_slack_ns = 20.500" "hold_slack_ns = -0.250"]}]

check "garbled slack fails" [lindex [run flow_slow.log flow_garbled.log] 0]
check "missing hold slack fails" [lindex [run flow_truncated.log flow_fast.log] 0]
check "unconstrained block fails" [lindex [run flow_slow.log flow_unconstrained.log] 0]
check "missing log fails" [lindex [run flow_slow.log flow_none.log] 0]
check "no log fails" [lindex [run] 0]

exit [expr {$failed > 0}]
