#!/usr/bin/env tclsh
# usage: tclsh flow/run.tcl FOLDER
# Runs the stock flow on the sequencer into FOLDER, then times the routed block at the
# slow and fast library corners, one at a time.

proc fail {message} {
    puts stderr "flow: $message"
    exit 1
}

if {$argc != 1} {
    fail "usage: tclsh flow/run.tcl FOLDER"
}
foreach name {FLOW_HOME PDK_ROOT} {
    if {![info exists ::env($name)]} { fail "$name is not set" }
}
set root [file normalize [file join [file dirname [info script]] ..]]
set work [file normalize [lindex $argv 0]]
set flow [list make -C $::env(FLOW_HOME) DESIGN_CONFIG=$root/flow/config.mk WORK_HOME=$work NUM_CORES=2]

# every run starts from synthesis
foreach folder {logs objects reports results} {
    file delete -force [file join $work $folder]
}
file mkdir $work

if {[catch {exec {*}$flow >& $work/flow.log}]} {
    fail "the flow failed, see $work/flow.log"
}

# the corners' Liberty as the flow read it
set results [file join $work results ihp-sg13g2 pamtri_sequencer base]
set logs {}
foreach corner {slow fast} {
    set variable [string toupper $corner]_LIB_FILES
    if {[catch {exec {*}$flow -s print-$variable} printed]
            || ![regexp -line "^$variable: (\\S+)\$" $printed -> liberty]} {
        fail "no $variable from the flow"
    }
    set ::env(FLOW_RESULTS) $results
    set ::env(FLOW_LIBERTY) $liberty
    set log [file join $work final_$corner.log]
    if {[catch {exec openroad -exit -no_init -threads 2 $root/flow/final_check.tcl >& $log}]} {
        fail "the $corner corner's check failed, see $log"
    }
    lappend logs $log
}

if {[catch {exec tclsh $root/tools/flow_figures.tcl {*}$logs 2>@1} figures]} {
    fail $figures
}
puts $figures
