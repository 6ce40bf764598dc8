#!/usr/bin/env tclsh
# Tests of tools/model_fit.tcl and tools/model_compare.tcl on the cases in tests/cases
# (see make_model_cases.tcl there).

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tools pulse_width.tcl]
source [file join $root tools model_fit.tcl]
source [file join $root tools model_compare.tcl]
source [file join $root tools model_mismatch.tcl]
set cases [file join $root tests cases]
set passed 0
set failed 0

proc check {name condition detail} {
    global passed failed
    if {$condition} {
        incr passed
        puts "ok   $name"
    } else {
        incr failed
        puts "FAIL $name: $detail"
    }
}

proc near {value expected tolerance} {
    expr {$value ne {} && [string is double -strict $value] && abs($value - $expected) <= $tolerance}
}

proc relative {value expected tolerance} {
    expr {$value ne {} && [string is double -strict $value] && abs($value - $expected) <= $tolerance * abs($expected)}
}

# a script that must fail with a message matching pattern
proc fails {name script pattern} {
    set status [catch {uplevel 1 $script} message]
    check $name [expr {$status == 1 && [string match $pattern $message]}] "status $status: $message"
}

# line and quadratic fits
lassign [model_fit::line {1 2 3} {3 5 7}] slope intercept
check line_slope [near $slope 2.0 1e-12] $slope
check line_intercept [near $intercept 1.0 1e-12] $intercept
fails line_one_point {model_fit::line {1} {3}} "*two or more points*"
fails line_same_x {model_fit::line {2 2} {3 5}} "*two different x*"

set rows [model_fit::read_table [file join $cases model_ctat.txt] 2]
set vos [model_fit::offset_voltage $rows 27.0]
check vos_level [near [dict get $vos level] 0.8 1e-9] $vos
check vos_slope [near [dict get $vos slope] -0.0027 1e-9] $vos
check vos_curvature [near [dict get $vos curvature] -3e-6 1e-10] $vos
check vos_residual [near [dict get $vos residual_v] 0.0 1e-9] $vos
fails ctat_truncated {model_fit::read_table [file join $cases model_ctat_truncated.txt] 2} "*truncated*"
fails ctat_missing {model_fit::read_table [file join $cases no_such_table.txt] 2} "*no such file*"

# block-run figures of known parameters
set figures [model_fit::read_figures [file join $cases model_figures.log]]
set sensor [model_fit::converter $figures sensor]
check sensor_resistance [relative [dict get $sensor resistance] 150e3 1e-6] $sensor
check sensor_offset [near [dict get $sensor offset] 0.002 1e-9] $sensor
set offset [model_fit::converter $figures offset]
check offset_resistance [relative [dict get $offset resistance] 151e3 1e-6] $offset
check offset_offset_sign [near [dict get $offset offset] -0.001 1e-9] $offset
set discharge_input [model_fit::converter $figures discharge]
check discharge_resistance [relative [dict get $discharge_input resistance] 149e3 1e-6] $discharge_input
check discharge_offset [near [dict get $discharge_input offset] 0.0005 1e-9] $discharge_input

set charge [model_fit::charge $figures 1.0]
check charge_copy [near [dict get $charge copy] 1.002 1e-6] $charge
check charge_ratio [near [dict get $charge ratio] 100.0 1e-4] $charge
check charge_ratio_slope [near [dict get $charge ratio_slope] 2.0 1e-4] $charge
set discharge [model_fit::discharge $figures 1.0 2e-6]
check discharge_ratio [near [dict get $discharge ratio] 200.0 1e-4] $discharge
check discharge_ratio_slope [near [dict get $discharge ratio_slope] 2.0 1e-4] $discharge

set capacitor [model_fit::capacitor $figures]
check cp [relative [dict get $capacitor capacitance] 20e-12 1e-6] $capacitor
check cp_leakage [relative [dict get $capacitor leakage] 1e-12 1e-4] $capacitor

set comparator [model_fit::comparator $figures $figures]
check trip_offset [near [dict get $comparator offset] -0.002 1e-12] $comparator
check hysteresis [near [dict get $comparator hysteresis] 0.004 1e-12] $comparator
check comparator_delay [relative [dict get $comparator delay] 3e-6 1e-9] $comparator

fails figures_garbled {model_fit::charge [model_fit::read_figures [file join $cases model_figures_garbled.log]] 1.0} "*charge_small_a is not a number*"
fails figures_missing_file {model_fit::read_figures [file join $cases no_such_figures.log]} "*no such file*"
fails figures_missing_name {model_fit::capacitor [dict remove $figures none_slope_v_per_s]} "*no figure none_slope_v_per_s*"
fails comparator_reversed {model_fit::comparator [dict replace $figures trip_rise_offset_v -0.003] $figures} "*below the falling one*"

# model testbench output
set model [model_compare::model_frames [read [open [file join $cases model_frames.txt]]]]
check model_frames_count [expr {[llength $model] == 3}] $model
check model_frames_width [near [dict get [lindex $model 2] tpw_us] 999.25 1e-9] $model
check model_frames_valid [expr {[dict get [lindex $model 0] valid] == 0 && [dict get [lindex $model 1] valid] == 1}] $model
fails model_frames_garbled {model_compare::model_frames [read [open [file join $cases model_frames_garbled.txt]]]} "*tpw_us is not a number*"
fails model_frames_vvp_error {model_compare::model_frames [read [open [file join $cases model_frames_vvp_error.txt]]]} "*VVP ERROR*"
fails model_frames_cut {model_compare::model_frames [read [open [file join $cases model_frames_cut.txt]]]} "*frame count*"

# mismatch draws of the model: parameters, sigmas, draws and the error of each frame
set parameters [model_compare::read_parameters [file join $cases model_parameters.sv]]
check parameters_read [expr {[dict get $parameters DISCHARGE_RATIO] == 200 && [dict get $parameters OFFSET_VOS] == -0.0002}] $parameters
fails parameters_garbled {model_compare::read_parameters [file join $cases model_parameters_garbled.sv]} "*COPY is no number*"
fails parameters_missing {model_compare::read_parameters [file join $cases no_such_parameters.sv]} "*no such file*"

# ten samples stepping by 1 % of each ratio and 1 mV of each offset: sigma of 0..9 is 3.0277
set samples {}
for {set index 0} {$index < 10} {incr index} {
    set sample $parameters
    foreach {name kind} $model_mismatch::drawn {
        set value [dict get $parameters $name]
        dict set sample $name [expr {$kind eq "relative" ? $value * (1 + 0.01 * ($index - 4.5)) : $value + 0.001 * $index}]
    }
    lappend samples $sample
}
set spreads [model_mismatch::spreads $samples]
check spread_relative [near [dict get $spreads DISCHARGE_RATIO] 0.030277 1e-6] $spreads
check spread_absolute [near [dict get $spreads TRIP_OFFSET] 0.0030277 1e-7] $spreads
fails spread_nine_samples {model_mismatch::spreads [lrange $samples 0 8]} "*at least 10 needed*"
fails spread_missing_name {model_mismatch::spreads [lreplace $samples 3 3 [dict remove [lindex $samples 3] COPY]]} "*no COPY*"

# a zero spread draws the nominal, and the resistor of Vdsg follows the draw of R_VOS
set still [model_mismatch::draw $parameters [dict map {name sigma} $spreads {expr 0.0}]]
check draw_zero_spread [expr {[lsort -unique [lmap name [dict keys $parameters] {
    expr {[dict get $still $name] == [dict get $parameters $name]}}]] eq 1}] $still
expr {srand(7)}
set moved [model_mismatch::draw $parameters $spreads]
check draw_vdsg_follows_vos [near [expr {[dict get $moved R_VDSG] / [dict get $moved R_VOS]}] 1.0 1e-12] $moved
check draw_moves_vos [expr {[dict get $moved VOS_REF] != [dict get $parameters VOS_REF]}] $moved

# the seeded generator: 4000 draws with mean near 0 and sigma near 1
expr {srand(1)}
set values {}
for {set index 0} {$index < 4000} {incr index} {lappend values [model_mismatch::gaussian]}
lassign [model_mismatch::statistics $values] mean sigma
check gaussian_mean [near $mean 0.0 0.05] $mean
check gaussian_sigma [near $sigma 1.0 0.05] $sigma

set errors [model_mismatch::errors [read [open [file join $cases model_mismatch_frames.txt]]] 0.3]
check mismatch_errors [expr {[near [lindex $errors 0] 0.1 1e-9] && [near [lindex $errors 1] 0.0 1e-9]
    && [near [lindex $errors 2] -0.2 1e-9]}] $errors
fails mismatch_overrange {model_mismatch::errors [read [open [file join $cases model_mismatch_overrange.txt]]] 0.3} "*not a valid pulse*"
fails mismatch_cut {model_mismatch::errors [read [open [file join $cases model_frames_cut.txt]]] 0.3} "*frame count*"

# circuit frames: 30, 150 and 300 mV give 100, 510 and 1000 us after a discarded frame
# that starts with MS1 high
set options [dict create window v(ms2) edges v(cmp) levels {} valid v(valid) valid_delay 20e-6 \
    charge v(ms1) sensor v(vsen) offset v(vos) discharge v(vdsg)]
set frames [model_compare::circuit_frames [file join $cases linearity.txt] $options]
check circuit_frames_count [expr {[llength $frames] == 4}] $frames
check circuit_frames_valid [expr {[lmap record $frames {dict get $record valid}] eq {0 1 1 1}}] $frames
check circuit_frame1_no_charge [expr {[dict get [lindex $frames 0] vsen] eq {}}] [lindex $frames 0]
foreach record [lrange $frames 1 end] sensor {0.93 1.05 1.2} width {100e-6 510e-6 1000e-6} {
    set index [dict get $record index]
    check circuit_frame${index}_vsen [near [dict get $record vsen] $sensor 1e-9] $record
    check circuit_frame${index}_vos [near [dict get $record vos] 0.9 1e-9] $record
    check circuit_frame${index}_width [near [dict get $record tpw] $width 1e-9] $record
}
fails circuit_truncated {model_compare::circuit_frames [file join $cases truncated.txt] $options} "*truncated*"
fails circuit_missing {model_compare::circuit_frames [file join $cases no_such_wave.txt] $options} "*no such file*"

# worst difference: known answer, then unequal errors in both orders
lassign [model_compare::differences {100e-6 200e-6} {101e-6 196e-6}] worst each
check difference_known [near $worst 0.4 1e-9] $worst
check difference_each [expr {[near [lindex $each 0] -0.1 1e-9] && [near [lindex $each 1] 0.4 1e-9]}] $each
lassign [model_compare::differences {100e-6 200e-6 300e-6} {103e-6 199e-6 300e-6}] worst
check worst_negative_first [near $worst 0.3 1e-9] $worst
lassign [model_compare::differences {300e-6 200e-6 100e-6} {300e-6 199e-6 103e-6}] worst
check worst_negative_last [near $worst 0.3 1e-9] $worst
lassign [model_compare::differences {100e-6 200e-6} {100.5e-6 196e-6}] worst
check worst_positive_last [near $worst 0.4 1e-9] $worst
lassign [model_compare::differences {200e-6 100e-6} {196e-6 100.5e-6}] worst
check worst_positive_first [near $worst 0.4 1e-9] $worst
fails difference_empty {model_compare::differences {} {}} "*must pair up*"
fails difference_unpaired {model_compare::differences {100e-6 200e-6} {100e-6}} "*must pair up*"
fails difference_garbled {model_compare::differences {100e-6 2O0e-6} {100e-6 200e-6}} "*not a number*"
fails difference_missing_width {model_compare::differences {100e-6 200e-6} {100e-6 {}}} "*not a number*"

# end-point INL: the middle point 10 us above the line through 30 mV, 100 us and 300 mV, 1000 us
lassign [pulse_width::inl {0.03 0.165 0.3} {100e-6 560e-6 1000e-6}] worst each
check inl_known [near $worst 1.0 1e-9] $worst
check inl_sign [near [lindex $each 1] 1.0 1e-9] $each
check inl_ends [expr {[near [lindex $each 0] 0.0 1e-12] && [near [lindex $each 2] 0.0 1e-12]}] $each
lassign [pulse_width::inl {0.3 0.2 0.1 0.03} {1000e-6 660e-6 338e-6 100e-6}] worst each
check inl_worst_first [near $worst 0.666667 1e-6] $each
lassign [pulse_width::inl {0.03 0.1 0.2 0.3} {100e-6 338e-6 660e-6 1000e-6}] worst each
check inl_worst_last [near $worst 0.666667 1e-6] $each
fails inl_two_points {pulse_width::inl {0.03 0.3} {100e-6 1000e-6}} "*three or more*"
fails inl_garbled {pulse_width::inl {0.03 0.1 0.3} {100e-6 x 1000e-6}} "*not a number*"

# drift: the steepest neighbour, rising or falling, first or last
check slope_known [near [pulse_width::largest_slope {10 20 30} {100 103 104}] 0.3 1e-12] ""
check slope_falling_last [near [pulse_width::largest_slope {10 20 30} {100 101 96}] 0.5 1e-12] ""
check slope_falling_first [near [pulse_width::largest_slope {10 20 30} {96 101 102}] 0.5 1e-12] ""
fails slope_one_point {pulse_width::largest_slope {10} {100}} "*two or more*"
fails slope_unordered {pulse_width::largest_slope {20 10} {100 101}} "*rising order*"

puts ""
puts "model tools: $passed passed, $failed failed"
exit [expr {$failed > 0}]
