#!/usr/bin/env tclsh
# usage: tclsh tools/model_bench.tcl ?-blocks?
# The model bench: block runs at the sign-off corner give the model's parameters, then the
# whole circuit and the model convert the same five inputs and their pulse widths are
# compared. With -blocks it stops after the parameters, which is what a mismatch sample
# needs. Everything is written to $SIGNOFF_DIR.

set root [pwd]
source [file join [file dirname [info script]] deck_include.tcl]
source [file join $root tools pulse_width.tcl]
source [file join $root tools model_fit.tcl]
source [file join $root tools model_compare.tcl]

proc read_deck {path} {
    if {[catch {inline_deck $path} text]} {fail $text}
    return $text
}

proc fail {message} {
    puts stderr "model_bench: $message"
    exit 1
}

proc figure {name value} {
    puts [format "%s = %.6g" $name $value]
}

set blocks_only [expr {$argv eq "-blocks"}]
if {!$blocks_only && [llength $argv] != 0} {fail "usage: tclsh tools/model_bench.tcl ?-blocks?"}

foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_TEMP PDK_ROOT} {
    if {![info exists ::env($name)]} {fail "$name is not set"}
}
set folder $::env(SIGNOFF_DIR)
set temperature $::env(SIGNOFF_TEMP)


# one block run in its own ngspice session; overrides are .param lines placed after the
# deck's own, since the last .param wins
proc run_block {name deck overrides} {
    global folder root
    set lines [split [read_deck $deck] \n]
    set text "[lindex $lines 0]\n.include $::env(SIGNOFF_HEADER)\n.include $::env(SIGNOFF_NETLIST)\n"
    set placed 0
    foreach line [lrange $lines 1 end] {
        if {!$placed && [string match -nocase ".control*" $line]} {
            foreach {parameter value} $overrides {
                append text ".param $parameter=$value\n"
            }
            set placed 1
        }
        append text $line \n
    }
    if {!$placed} {fail "$deck has no .control block"}
    set path [file join $folder $name.sp]
    set output [open $path w]
    puts -nonewline $output $text
    close $output

    # ngspice's notes on stderr can land inside a figure's line, so stderr has a file of its own
    set log [file join $folder $name.log]
    set notes [file join $folder $name.stderr]
    cd $folder
    set status [catch {exec -ignorestderr ngspice -b $path > $log 2> $notes} message]
    cd $root
    if {$status} {fail "ngspice, $name: $message (see $log and $notes)"}
    set text ""
    foreach path [list $log $notes] {
        set handle [open $path r]
        append text [read $handle]
        close $handle
    }
    foreach line [split $text \n] {
        if {[regexp {^\s*(Error|ERROR|Fatal)|Timestep too small|simulation\(s\) aborted|failed!|Transient op finished|Message: .*(failed to|cannot open|mismatched)} $line]} {
            fail "ngspice, $name: [string trim $line] (see $log)"
        }
    }
    if {[catch {model_fit::read_figures $log} figures]} {fail $figures}
    return $figures
}

# block runs
set ctat [run_block ctat bench/model_ctat.spice {}]
if {[catch {
    set offset_voltage [model_fit::offset_voltage [model_fit::read_table [file join $folder ctat.txt] 2] $temperature]
} message]} {fail "CTAT run: $message"}
set vos_level [expr {[dict get $offset_voltage level]}]

set converters [run_block converters bench/model_converters.spice [list vos_level $vos_level]]
if {[catch {
    set sensor [model_fit::converter $converters sensor]
    set offset [model_fit::converter $converters offset]
    set discharge_input [model_fit::converter $converters discharge]
} message]} {fail "converter runs: $message"}

# bench voltages, as every deck has them
set handle [open bench/defaults.spice r]
set defaults [read $handle]
close $handle
if {![regexp {\mvdsg=(\S+)} $defaults -> vdsg] || ![regexp {\mvr=(\S+)} $defaults -> vr]
        || ![string is double -strict $vdsg] || ![string is double -strict $vr]} {
    fail "bench/defaults.spice has no vdsg or vr"
}
set ios [expr {($vos_level - [dict get $offset offset]) / [dict get $offset resistance]}]
set idsg [expr {($vdsg - [dict get $discharge_input offset]) / [dict get $discharge_input resistance]}]
set isen [expr {($vos_level + 0.165 - [dict get $sensor offset]) / [dict get $sensor resistance]}]
set levels [list ios_level $ios idsg_level $idsg isen_level $isen]
set held [run_block cdm_held bench/model_cdm_held.spice $levels]
set free [run_block cdm_free bench/model_cdm_free.spice $levels]
if {[catch {
    set charge [model_fit::charge $held $vr]
    set discharge [model_fit::discharge $held $vr $idsg]
    set capacitor [model_fit::capacitor $free]
    set comparator [model_fit::comparator $held $free]
    set settling [model_fit::number $free settling_s]
} message]} {fail "CDM runs: $message"}

# parameters, as overrides of the model's defaults and as figures
set parameters [list \
    R_SENSOR [dict get $sensor resistance] OFFSET_SENSOR [dict get $sensor offset] \
    R_VOS [dict get $offset resistance] OFFSET_VOS [dict get $offset offset] \
    R_VDSG [dict get $discharge_input resistance] OFFSET_VDSG [dict get $discharge_input offset] \
    VDSG $vdsg \
    VOS_REF [dict get $offset_voltage level] VOS_SLOPE [dict get $offset_voltage slope] \
    VOS_CURVATURE [dict get $offset_voltage curvature] VOS_TEMPERATURE $temperature \
    COPY [dict get $charge copy] CHARGE_RATIO [dict get $charge ratio] \
    CHARGE_RATIO_SLOPE [dict get $charge ratio_slope] \
    DISCHARGE_RATIO [dict get $discharge ratio] DISCHARGE_RATIO_SLOPE [dict get $discharge ratio_slope] \
    SETTLING $settling \
    CP [dict get $capacitor capacitance] LEAKAGE [dict get $capacitor leakage] \
    VR $vr TRIP_OFFSET [dict get $comparator offset] HYSTERESIS [dict get $comparator hysteresis] \
    COMPARATOR_DELAY [dict get $comparator delay]]

set generated [file join $folder model_parameters.sv]
set output [open $generated w]
puts $output "// generated by tools/model_bench.tcl from the block runs in this folder ($::env(SIGNOFF_CORNER), $temperature C)"
puts $output "`timescale 1ns / 1ps\n\nmodule model_parameters;"
set units {R_SENSOR ohm OFFSET_SENSOR v R_VOS ohm OFFSET_VOS v R_VDSG ohm OFFSET_VDSG v VDSG v
    VOS_REF v VOS_SLOPE v_per_c VOS_CURVATURE v_per_c2 VOS_TEMPERATURE c COPY {} CHARGE_RATIO {}
    CHARGE_RATIO_SLOPE per_v DISCHARGE_RATIO {} DISCHARGE_RATIO_SLOPE per_v SETTLING s CP f LEAKAGE a VR v
    TRIP_OFFSET v HYSTERESIS v COMPARATOR_DELAY s}
foreach {name value} $parameters {
    puts $output [format "    defparam pamtri_model_tb.model.%s = %.9g;" $name $value]
    set unit [dict get $units $name]
    if {$unit ne ""} {set unit _$unit}
    figure [string tolower $name]$unit $value
}
puts $output "endmodule"
close $output
figure vos_fit_residual_mv [expr {1e3 * [dict get $offset_voltage residual_v]}]
figure sensor_fit_residual_na [expr {1e9 * [dict get $sensor residual_a]}]
figure offset_fit_residual_na [expr {1e9 * [dict get $offset residual_a]}]
if {$blocks_only} exit

# whole circuit at five inputs, one ngspice session
if {[catch {exec tclsh [file join $root tools temperature_runs.tcl] bench/model_pulse.spice $temperature 2>@1} message]} {
    fail "whole-circuit run: $message"
}
set options [dict create window ms2 edges cmp levels {} valid valid valid_delay 20e-6 \
    charge ms1 sensor vsen offset vos discharge vdsg]
if {[catch {model_compare::circuit_frames [file join $folder wave_$temperature.txt] $options} frames]} {
    fail "whole-circuit run: $frames"
}
set valid {}
foreach record $frames {
    if {[dict get $record valid]} {lappend valid $record}
}
if {[llength $frames] != 6 || [llength $valid] != 5 || [dict get [lindex $frames 0] valid]} {
    fail "whole-circuit run: [llength $frames] frames and [llength $valid] valid, the discarded one and five expected"
}

foreach record $frames {
    if {[dict get $record vsen] eq {}} {
        fail "whole-circuit run: window [dict get $record index] has no charge phase"
    }
}

# model at the same frames, driven with the circuit's charge-phase VSEN
set stimulus [file join $folder stimulus.txt]
set output [open $stimulus w]
foreach record $frames {
    puts $output [format "vsen %.9f %s %s" [dict get $record vsen] $temperature $temperature]
}
close $output
set image [file join $folder model.vvp]
if {[catch {exec iverilog -g2012 -Wall -o $image model/pamtri_model.sv model/pamtri_isfet.sv \
        model/pamtri_model_tb.sv $generated 2>@1} message]} {
    fail "iverilog: $message"
}
if {[catch {exec vvp -n $image +stimulus=$stimulus 2>@1} text]} {
    fail "model run: $text"
}
set handle [open [file join $folder model.log] w]
puts $handle $text
close $handle
if {[catch {model_compare::model_frames $text} model]} {fail $model}
if {[llength $model] != [llength $frames]} {
    fail "the model ran [llength $model] frames, the circuit [llength $frames]"
}

set model_widths {}
set circuit_widths {}
set index 0
foreach record $frames result $model {
    if {![dict get $record valid]} continue
    if {![dict get $result valid] || [dict get $result overrange] || [dict get $result no_pulse]} {
        fail "model frame [dict get $result index] is not a valid pulse: overrange [dict get $result overrange], no pulse [dict get $result no_pulse]"
    }
    incr index
    figure input${index}_mv [expr {1e3 * ([dict get $record vsen] - [dict get $record vos])}]
    figure circuit${index}_vos_v [dict get $record vos]
    figure model${index}_vos_v [dict get $result vos]
    lappend model_widths [expr {1e-6 * [dict get $result tpw_us]}]
    lappend circuit_widths [dict get $record tpw]
}
if {[catch {model_compare::differences $model_widths $circuit_widths} result]} {fail $result}
lassign $result worst each

set index 0
foreach model_width $model_widths circuit_width $circuit_widths difference $each {
    incr index
    figure circuit${index}_tpw_us [expr {1e6 * $circuit_width}]
    figure model${index}_tpw_us [expr {1e6 * $model_width}]
    figure difference${index}_pct $difference
}
figure error_pct $worst
