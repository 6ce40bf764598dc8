# One ngspice session of a whole-circuit deck in a run folder, with the sign-off header and
# netlist, for the runners that split a bench into sessions of their own
# (tools/temperature_runs.tcl, tools/power_up_runs.tcl). The run folder is $SIGNOFF_DIR.

source [file join [file dirname [info script]] deck_include.tcl]

# the deck without its title line, its includes read in, and the sequencer's co-simulation
# image linked into the run folder, because ngspice lowers the case of a path in sim_args
proc session_body {deck root} {
    foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST PDK_ROOT} {
        if {![info exists ::env($name)]} {error "$name is not set"}
    }
    set folder $::env(SIGNOFF_DIR)
    set lines [split [inline_deck $deck] \n]
    set body [join [lrange $lines 1 end] \n]
    if {![string match "*\n.control\n*" $body]} {error "$deck has no .control block"}
    set logic [file join $root build cosim pamtri_sequencer.vvp]
    if {![file isfile $logic]} {error "$logic is not built"}
    file delete [file join $folder sequencer.vvp]
    file link -symbolic [file join $folder sequencer.vvp] $logic
    return [string map [list "\$ROOT/build/cosim/pamtri_sequencer.vvp" ./sequencer.vvp] $body]
}

# the title and includes that every session deck starts with
proc session_header {title} {
    set cells [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell spice sg13g2_stdcell.spice]
    return "* $title\n.include $::env(SIGNOFF_HEADER)\n.include $::env(SIGNOFF_NETLIST)\n.include $cells\n"
}

# writes run_NAME.sp in FOLDER, runs it there and returns its log; a line that tells of an
# error or a stopped run, or a failed ngspice, is an error naming run_NAME.log
proc run_session {folder root name text} {
    set path [file join $folder run_$name.sp]
    set output [open $path w]
    puts $output $text
    close $output

    set log [file join $folder run_$name.log]
    cd $folder
    set status [catch {exec -ignorestderr ngspice -b $path >& $log} message]
    cd $root
    if {[catch {open $log r} handle]} {error "ngspice wrote no log (run_$name.log)"}
    set text [read $handle]
    close $handle
    foreach line [split $text \n] {
        if {[regexp {^\s*(Error|ERROR|Fatal)|Timestep too small|simulation\(s\) aborted|Message: .*(failed to|cannot open|mismatched)} $line]} {
            error "[string trim $line] (run_$name.log)"
        }
    }
    if {$status} {error "ngspice: $message (run_$name.log)"}
    return $text
}
