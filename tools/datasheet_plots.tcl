#!/usr/bin/env tclsh
# usage: tclsh tools/datasheet_plots.tcl SPEC_FOLDER OUTPUT_FOLDER
# Draws the datasheet's transistor-level curves from the run folders of one `signoff run`
# (SPEC_FOLDER is build/signoff/pamtri/spec): the pulse error of the linearity frames
# against the input, and the valid frame of the drift bench against temperature, at every
# corner. Data files and the gnuplot script are left in OUTPUT_FOLDER.

namespace eval datasheet_plots {
    variable corners {tt slow_cold fast_hot}
}

proc datasheet_plots::fail {message} {
    puts stderr "datasheet_plots: $message"
    exit 1
}

proc datasheet_plots::read_file {path} {
    if {![file isfile $path]} {error "$path: no such file"}
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

# valid windows of a pulse_width log: input (mV), Tpw and its expected value (us)
proc datasheet_plots::windows {path} {
    set rows {}
    foreach line [split [read_file $path] \n] {
        if {![string match "window *" $line]} continue
        if {![regexp {valid=([01])} $line -> valid]} {error "$path: window without valid: $line"}
        if {!$valid} continue
        set fields {}
        foreach name {input_mv cmp_us expected_us} {
            if {![regexp "$name=(\\S+)" $line -> value] || ![string is double -strict $value]} {
                error "$path: window without $name: $line"
            }
            lappend fields $value
        }
        lappend rows $fields
    }
    if {[llength $rows] < 2} {error "$path: fewer than two valid windows"}
    return [lsort -real -index 0 $rows]
}

# input (mV), Tpw and its error against 2 (Vsen - Vos) Tsw / Vdsg (us)
proc datasheet_plots::errors {path} {
    set rows {}
    foreach row [windows $path] {
        lassign $row input tpw expected
        lappend rows [list $input $tpw [expr {$tpw - $expected}]]
    }
    return $rows
}

# tpw_<T>c_us figures of the drift bench: temperature (C) and Tpw (us)
proc datasheet_plots::temperatures {path} {
    set rows {}
    foreach line [split [read_file $path] \n] {
        if {[regexp {^tpw_(\d+)c_us = (\S+)$} $line -> temperature value]} {
            if {![string is double -strict $value]} {error "$path: not a number: $line"}
            lappend rows [list $temperature $value]
        }
    }
    if {[llength $rows] < 2} {error "$path: fewer than two temperatures"}
    return [lsort -integer -index 0 $rows]
}

proc datasheet_plots::write_data {path rows} {
    set handle [open $path w]
    foreach row $rows {puts $handle [join $row " "]}
    close $handle
}

proc datasheet_plots::main {spec output} {
    variable corners
    file mkdir $output
    foreach corner $corners {
        write_data [file join $output linearity_$corner.dat] \
            [errors [file join $spec linearity $corner post.log]]
        write_data [file join $output drift_$corner.dat] \
            [temperatures [file join $spec drift $corner command.log]]
    }

    set script [file join $output datasheet.gp]
    set handle [open $script w]
    puts $handle "set terminal pngcairo size 640,420 font ',10'
set grid
set key bottom left
set output '[file join $output tpw_error.png]'
set xlabel 'Vsen - Vos (mV)'
set ylabel 'Tpw - 2 (Vsen - Vos) Tsw / Vdsg (us)'
set title 'Pulse error against input, transistors, extracted blocks'
plot '[file join $output linearity_tt.dat]' using 1:3 with linespoints title 'tt', \\
     '[file join $output linearity_slow_cold.dat]' using 1:3 with linespoints title 'slow\\_cold', \\
     '[file join $output linearity_fast_hot.dat]' using 1:3 with linespoints title 'fast\\_hot'
set output '[file join $output tpw_temperature_transistors.png]'
set xlabel 'temperature (C)'
set ylabel 'Tpw (us)'
set title 'Tpw at pH 6.6, tap and reference bias held, transistors, extracted blocks'
plot '[file join $output drift_tt.dat]' using 1:2 with linespoints title 'tt', \\
     '[file join $output drift_slow_cold.dat]' using 1:2 with linespoints title 'slow\\_cold', \\
     '[file join $output drift_fast_hot.dat]' using 1:2 with linespoints title 'fast\\_hot'"
    close $handle
    if {[catch {exec gnuplot $script 2>@1} message]} {error "gnuplot: $message"}
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 2} {
        datasheet_plots::fail "usage: tclsh tools/datasheet_plots.tcl SPEC_FOLDER OUTPUT_FOLDER"
    }
    if {[catch {datasheet_plots::main {*}$argv} message]} {
        datasheet_plots::fail $message
    }
}
