#!/usr/bin/env tclsh
# Tests of tools/pulse_width.tcl on the waveforms in tests/cases (see make_cases.tcl there).

set root [file normalize [file join [file dirname [info script]] ..]]
set tool [file join $root tools pulse_width.tcl]
set cases [file join $root tests cases]
set passed 0
set failed 0
set misses {}

proc run {arguments} {
    global tool
    set status [catch {exec tclsh $tool {*}$arguments 2>@1} output]
    return [list $status $output]
}

proc figure {output name} {
    foreach line [split $output \n] {
        if {[regexp "^[string map {. \\.} $name] = (\\S+)$" $line -> value]} {
            return $value
        }
    }
    return {}
}

proc check {name condition detail} {
    global passed failed misses
    if {$condition} {
        incr passed
        puts "ok   $name"
    } else {
        incr failed
        lappend misses $name
        puts "FAIL $name: $detail"
    }
}

proc near {value expected tolerance} {
    expr {$value ne {} && [string is double -strict $value] && abs($value - $expected) <= $tolerance}
}

set conversion [list -bench conversion -valid v(valid) -charge v(ms1)]

# known ramp: 341.7 us against 2 (1.0 - 0.9) 0.5 ms / 0.3 = 333.333 us, so +0.8367 % FS
lassign [run [list {*}$conversion -edges v(cmp) [file join $cases ramp.txt]]] status output
check ramp_runs [expr {$status == 0}] $output
check ramp_width [near [figure $output tpw_us] 341.7 0.01] $output
check ramp_expected [near [figure $output expected_us] 333.333 0.01] $output
check ramp_error [near [figure $output error_pct] 0.8367 0.001] $output
check ramp_discards_first [near [figure $output frames] 1 0] $output

# a CMP fall before MS2 rises belongs to no window
lassign [run [list {*}$conversion -edges {v(cmp) v(qout)} [file join $cases swapped.txt]]] status output
check swapped_runs [expr {$status == 0}] $output
check swapped_first_window [string match "*window 1 * v(cmp)_us=500.000 v(cmp)_falls=1*" $output] $output
check swapped_width [near [figure $output tpw_us] 340.0 0.01] $output
check swapped_sign [near [figure $output error_pct] 0.6667 0.001] $output

# a window with no trip is overrange and lends no edge to the next
lassign [run [list {*}$conversion -edges {v(cmp) v(qout)} [file join $cases overrange.txt]]] status output
check overrange_runs [expr {$status == 0}] $output
check overrange_flagged [string match "*window 1 * overrange=1 *" $output] $output
check overrange_next_window [string match "*window 2 * v(cmp)_us=340.000*" $output] $output
check overrange_valid_only [near [figure $output error_pct] -1.3333 0.001] $output

# the worst of two unequal frames, in both orders
foreach order {small_first large_first} {
    lassign [run [list {*}$conversion -edges {v(cmp) v(qout)} [file join $cases unequal_$order.txt]]] status output
    check unequal_${order}_worst [near [figure $output error_pct] -3.3333 0.001] $output
}

# drift: largest slope between neighbouring temperatures, either way round
set drift [list -bench drift -valid v(valid) -edges v(cmp)]
lassign [run [list {*}$drift -temperatures {10 20} [file join $cases ramp.txt] [file join $cases swapped.txt]]] status output
check drift_falling [near [figure $output drift_us_per_c] 0.17 1e-4] $output
lassign [run [list {*}$drift -temperatures {10 20} [file join $cases swapped.txt] [file join $cases ramp.txt]]] status output
check drift_rising [near [figure $output drift_us_per_c] 0.17 1e-4] $output
lassign [run [list {*}$drift -temperatures {10 20 30} [file join $cases swapped.txt] [file join $cases ramp.txt] [file join $cases ramp.txt]]] status output
check drift_worst_neighbour [near [figure $output drift_us_per_c] 0.17 1e-4] $output

# ripple: largest shift from the clean frame, in both orders
foreach order {small_first large_first} {
    lassign [run [list -bench ripple -valid v(valid) -edges v(cmp) -clean 1 [file join $cases unequal_$order.txt]]] status output
    check ripple_${order} [near [figure $output shift_us] 50.0 1e-3] $output
    set widths [expr {$order eq "small_first" ? {300.0 350.0} : {350.0 300.0}}]
    check ripple_frames_${order} [expr {[near [figure $output tpw_frame1_us] [lindex $widths 0] 1e-3]
        && [near [figure $output tpw_frame2_us] [lindex $widths 1] 1e-3]}] $output
}

# steps: the later frame against the first, in both orders, and a step too many
foreach order {small_first large_first} shift {50.0 -50.0} {
    lassign [run [list -bench steps -valid v(valid) -edges v(cmp) -steps later [file join $cases unequal_$order.txt]]] status output
    check steps_${order} [expr {$status == 0 && [near [figure $output later_shift_us] $shift 1e-3]}] $output
}
lassign [run [list -bench steps -valid v(valid) -edges v(cmp) -steps {later last} [file join $cases unequal_small_first.txt]]] status output
check steps_missing_frame [expr {$status != 0 && [string match "*3 needed*" $output]}] $output
lassign [run [list -bench steps -valid v(valid) -edges v(cmp) [file join $cases unequal_small_first.txt]]] status output
check steps_unnamed [expr {$status != 0 && [string match "*names no step*" $output]}] $output

# linearity: three points, the middle one 10 us off the end-point line
lassign [run [list -bench linearity -valid v(valid) -charge v(ms1) -edges v(cmp) [file join $cases linearity.txt]]] status output
check linearity_inl [near [figure $output inl_pct] 1.0 1e-3] $output

# CMP falls counted in a window
lassign [run [list -bench windows -edges v(cmp) [file join $cases overrange.txt]]] status output
check falls_counted [string match "*window 3 * v(cmp)_falls=1*" $output] $output

# hold: the highest output while VDDA is up and VDDL below 0.6 V, one window per ramp; PRE
# rises only after VDDL passes 0.6 V and is left out
set hold [list -bench windows -hold {v(ms1) v(ms2) v(pre)} -hold-supplies {v(vdda) v(vddl)} -hold-levels {1.0 0.6}]
lassign [run [list {*}$hold -hold-windows 2 [file join $cases hold.txt]]] status output
check hold_runs [expr {$status == 0}] $output
check hold_up_ramp [near [figure $output hold1_v] 2.0 1e-6] $output
check hold_down_ramp [near [figure $output hold2_v] 0.1 1e-6] $output
check hold_worst [near [figure $output hold_v] 2.0 1e-6] $output
check hold_window_ends [string match "*hold window 1 from_us=8.030 to_us=30.000 *" $output] $output
lassign [run [list {*}$hold -hold-windows 3 [file join $cases hold.txt]]] status output
check hold_missing_window_fails [expr {$status != 0 && [string match "*2 hold windows*" $output]}] $output
lassign [run [list -bench windows -hold {v(ms1) v(nothing)} -hold-supplies {v(vdda) v(vddl)} -hold-levels {1.0 0.6} -hold-windows 2 [file join $cases hold.txt]]] status output
check hold_missing_node_fails [expr {$status != 0 && [string match "*no column v(nothing)*" $output]}] $output
lassign [run [list -bench windows -hold {v(ms1)} -hold-levels {1.0 0.6} -hold-windows 2 [file join $cases hold.txt]]] status output
check hold_missing_supply_fails [expr {$status != 0 && [string match "*no column vdda*" $output]}] $output
lassign [run [list -bench windows -hold {v(ms1)} -hold-supplies {v(vdda) v(vddl)} -hold-windows 2 [file join $cases hold.txt]]] status output
check hold_missing_levels_fails [expr {$status != 0 && [string match "*-hold-levels*" $output]}] $output

# inputs that must fail
lassign [run [list {*}$conversion [file join $cases truncated.txt]]] status output
check truncated_fails [expr {$status != 0 && [string match "*truncated*" $output]}] $output
lassign [run [list {*}$conversion [file join $cases garbled.txt]]] status output
check garbled_fails [expr {$status != 0 && [string match "*not a number*" $output]}] $output
lassign [run [list {*}$conversion [file join $cases no_such_file.txt]]] status output
check missing_fails [expr {$status != 0 && [string match "*no such file*" $output]}] $output
lassign [run [list {*}$conversion -edges v(nothing) [file join $cases ramp.txt]]] status output
check missing_column_fails [expr {$status != 0 && [string match "*no column*" $output]}] $output
lassign [run [list -bench conversion -valid v(valid) -charge v(ms1) -min-frames 3 [file join $cases ramp.txt]]] status output
check too_few_frames_fails [expr {$status != 0}] $output

puts ""
puts "pulse_width: $passed passed, $failed failed"
exit [expr {$failed > 0}]
