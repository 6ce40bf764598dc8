#!/usr/bin/env tclsh
# usage: tclsh tools/pulse_width.tcl ?-bench NAME? ?option value ...? WAVE ?WAVE ...?

namespace eval pulse_width {
    variable full_scale 1e-3
    variable cache {}
}

# waveform file

proc pulse_width::read_wave {path} {
    variable cache
    if {[dict exists $cache $path]} {
        return [dict get $cache $path]
    }
    if {![file isfile $path]} {
        error "$path: no such file"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle

    if {[string index $text end] ne "\n"} {
        error "$path: truncated (last line has no end)"
    }
    set names {}
    set rows {}
    set line_number 0
    set last_time {}
    foreach line [split [string trimright $text \n] \n] {
        incr line_number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        if {$names eq {}} {
            set names $line
            if {[lindex $names 0] ne "time"} {
                error "$path:$line_number: header must start with time"
            }
            continue
        }
        if {[llength $line] != [llength $names]} {
            error "$path:$line_number: [llength $line] fields, header has [llength $names]"
        }
        foreach field $line {
            if {![string is double -strict $field]} {
                error "$path:$line_number: not a number: $field"
            }
        }
        set time [lindex $line 0]
        if {$last_time ne {} && $time < $last_time} {
            error "$path:$line_number: time runs backwards"
        }
        set last_time $time
        lappend rows $line
    }
    if {[llength $rows] < 2} {
        error "$path: fewer than two samples"
    }
    set wave [dict create path $path names $names rows $rows]
    dict set cache $path $wave
    return $wave
}

proc pulse_width::column {wave name} {
    set index [lsearch -exact [dict get $wave names] $name]
    if {$index < 0} {
        error "[dict get $wave path]: no column $name"
    }
    set values {}
    foreach row [dict get $wave rows] {
        lappend values [lindex $row $index]
    }
    return $values
}

proc pulse_width::times {wave} {
    return [column $wave time]
}

proc pulse_width::midpoint {values} {
    set low [tcl::mathfunc::min {*}$values]
    set high [tcl::mathfunc::max {*}$values]
    return [expr {($low + $high) / 2.0}]
}

# threshold crossings, linearly interpolated; direction is rise or fall
proc pulse_width::crossings {times values threshold direction} {
    set result {}
    set previous_time [lindex $times 0]
    set previous_value [lindex $values 0]
    foreach time [lrange $times 1 end] value [lrange $values 1 end] {
        set rising [expr {$previous_value < $threshold && $value >= $threshold}]
        set falling [expr {$previous_value >= $threshold && $value < $threshold}]
        if {($direction eq "rise" && $rising) || ($direction eq "fall" && $falling)} {
            set span [expr {$value - $previous_value}]
            set fraction [expr {($threshold - $previous_value) / $span}]
            lappend result [expr {$previous_time + $fraction * ($time - $previous_time)}]
        }
        set previous_time $time
        set previous_value $value
    }
    return $result
}

proc pulse_width::level_at {times values at} {
    set previous_time [lindex $times 0]
    set previous_value [lindex $values 0]
    if {$at <= $previous_time} {return $previous_value}
    foreach time [lrange $times 1 end] value [lrange $values 1 end] {
        if {$time >= $at} {
            if {$time == $previous_time} {return $value}
            set fraction [expr {($at - $previous_time) / ($time - $previous_time)}]
            return [expr {$previous_value + $fraction * ($value - $previous_value)}]
        }
        set previous_time $time
        set previous_value $value
    }
    return $previous_value
}

# time average of values between two instants, trapezoidal
proc pulse_width::average {times values from to} {
    if {$to <= $from} {
        error "empty averaging interval"
    }
    set area 0.0
    set previous_time $from
    set previous_value [level_at $times $values $from]
    foreach time $times value $values {
        if {$time <= $from} continue
        if {$time >= $to} break
        set area [expr {$area + 0.5 * ($value + $previous_value) * ($time - $previous_time)}]
        set previous_time $time
        set previous_value $value
    }
    set last [level_at $times $values $to]
    set area [expr {$area + 0.5 * ($last + $previous_value) * ($to - $previous_time)}]
    return [expr {$area / ($to - $from)}]
}

proc pulse_width::first_after {edges from to} {
    foreach edge $edges {
        if {$edge > $from && $edge < $to} {return $edge}
    }
    return {}
}

proc pulse_width::count_between {edges from to} {
    set count 0
    foreach edge $edges {
        if {$edge > $from && $edge < $to} {incr count}
    }
    return $count
}

# One record per MS2-high window: the pulse runs from MS2 rising to the first fall
# of each edge column inside the same window; no fall there is an overrange.
proc pulse_width::windows {wave options} {
    set times [times $wave]
    set window_name [dict get $options window]
    set window_values [column $wave $window_name]
    set window_threshold [threshold $options $window_name $window_values]
    set rises [crossings $times $window_values $window_threshold rise]
    set falls [crossings $times $window_values $window_threshold fall]

    set edge_falls {}
    foreach name [dict get $options edges] {
        set values [column $wave $name]
        dict set edge_falls $name [crossings $times $values [threshold $options $name $values] fall]
    }

    set result {}
    set index 0
    foreach start $rises {
        set end [first_after $falls $start inf]
        set closed [expr {$end ne {}}]
        if {!$closed} {set end [lindex $times end]}
        incr index
        set record [dict create index $index start $start end $end closed $closed overrange 0]
        foreach name [dict get $options edges] {
            set fall [first_after [dict get $edge_falls $name] $start $end]
            if {$fall eq {}} {
                dict set record overrange 1
                dict set record width,$name {}
            } else {
                dict set record width,$name [expr {$fall - $start}]
            }
            dict set record falls,$name [count_between [dict get $edge_falls $name] $start $end]
        }
        if {!$closed && [dict get $record overrange]} {
            error "[dict get $wave path]: window $index has neither a trip nor an end"
        }
        lappend result $record
    }
    return $result
}

proc pulse_width::threshold {options name values} {
    set levels [dict get $options levels]
    if {[dict exists $levels $name]} {
        return [dict get $levels $name]
    }
    return [midpoint $values]
}

# A window is valid when the sequencer's flag is high shortly after MS2 falls.
proc pulse_width::valid {wave options record} {
    set name [dict get $options valid]
    if {$name eq ""} {return 1}
    set times [times $wave]
    set values [column $wave $name]
    set at [expr {[dict get $record end] + [dict get $options valid_delay]}]
    if {$at > [lindex $times end]} {return 0}
    return [expr {[level_at $times $values $at] >= [threshold $options $name $values]}]
}

# Expected pulse 2 (Vsen - Vos) Tsw / Vdsg from node averages of the frame.
proc pulse_width::expected {wave options record} {
    set times [times $wave]
    set charge_values [column $wave [dict get $options charge]]
    set charge_threshold [threshold $options [dict get $options charge] $charge_values]
    set charge_rises [crossings $times $charge_values $charge_threshold rise]
    set charge_falls [crossings $times $charge_values $charge_threshold fall]
    set start [dict get $record start]

    set charge_start {}
    foreach rise $charge_rises {
        if {$rise < $start} {set charge_start $rise}
    }
    if {$charge_start eq {}} {
        error "[dict get $wave path]: window [dict get $record index] has no charge phase"
    }
    set charge_end [first_after $charge_falls $charge_start inf]
    if {$charge_end eq {} || $charge_end > $start + 1e-6} {
        error "[dict get $wave path]: window [dict get $record index]: charge phase does not end at the window"
    }
    set tsw [expr {$charge_end - $charge_start}]

    set sensor [average $times [column $wave [dict get $options sensor]] $charge_start $charge_end]
    set offset [average $times [column $wave [dict get $options offset]] $charge_start $charge_end]
    set discharge_end [dict get $record end]
    set discharge [average $times [column $wave [dict get $options discharge]] $start $discharge_end]
    set input [expr {$sensor - $offset}]
    return [dict create tsw $tsw input $input vdsg $discharge \
        expected [expr {2.0 * $input * $tsw / $discharge}]]
}

proc pulse_width::frames {path options} {
    set wave [read_wave $path]
    set result {}
    foreach record [windows $wave $options] {
        dict set record valid [valid $wave $options $record]
        dict set record file $path
        if {[dict get $options charge] ne "" && ![dict get $record overrange]} {
            # an invalid frame may lack its charge phase (after reset), so it only loses its expectation
            if {[catch {expected $wave $options $record} expectation]} {
                if {[dict get $record valid]} {error $expectation}
            } else {
                set record [dict merge $record $expectation]
            }
        }
        lappend result $record
    }
    return $result
}

proc pulse_width::error_pct {record name} {
    variable full_scale
    set width [dict get $record width,$name]
    return [expr {100.0 * ($width - [dict get $record expected]) / $full_scale}]
}

# the value of largest magnitude, sign kept
proc pulse_width::worst {values} {
    if {[llength $values] == 0} {
        error "no value to judge"
    }
    set result [lindex $values 0]
    foreach value $values {
        if {abs($value) > abs($result)} {set result $value}
    }
    return $result
}

proc pulse_width::valid_frames {frames} {
    set result {}
    foreach record $frames {
        if {[dict get $record valid]} {
            if {[dict get $record overrange]} {
                error "[dict get $record file]: window [dict get $record index] is flagged valid but overran"
            }
            lappend result $record
        }
    }
    return $result
}

# signoff reads "name = number"; the bench is known from the run
proc pulse_width::figure {bench name value} {
    puts [format "%s = %.6g" $name $value]
}

proc pulse_width::us {seconds} {
    return [expr {$seconds * 1e6}]
}

# bench figures

proc pulse_width::report_frames {frames options} {
    foreach record $frames {
        set line [format "window %d start_ms=%.4f valid=%d overrange=%d" [dict get $record index] \
            [expr {[dict get $record start] * 1e3}] [dict get $record valid] [dict get $record overrange]]
        foreach name [dict get $options edges] {
            set width [dict get $record width,$name]
            if {$width ne {}} {
                append line [format " %s_us=%.3f" $name [us $width]]
            }
            append line [format " %s_falls=%d" $name [dict get $record falls,$name]]
        }
        if {[dict exists $record expected]} {
            append line [format " expected_us=%.3f input_mv=%.3f" [us [dict get $record expected]] \
                [expr {1e3 * [dict get $record input]}]]
        }
        puts $line
    }
}

# the first valid frame is the reference, and each later one was run with a step of its
# own named in -steps; prints each frame's Tpw change at the first edge
proc pulse_width::bench_steps {bench files options} {
    set frames [valid_frames [frames [lindex $files 0] $options]]
    set steps [dict get $options steps]
    if {[llength $steps] == 0} {
        error "-steps names no step"
    }
    if {[llength $frames] != [llength $steps] + 1} {
        error "[llength $frames] valid frames, [expr {[llength $steps] + 1}] needed"
    }
    set name [lindex [dict get $options edges] 0]
    set reference [dict get [lindex $frames 0] width,$name]
    figure $bench reference_us [us $reference]
    foreach step $steps record [lrange $frames 1 end] {
        figure $bench ${step}_shift_us [us [expr {[dict get $record width,$name] - $reference}]]
    }
}

proc pulse_width::bench_conversion {bench files options} {
    set frames [valid_frames [frames [lindex $files 0] $options]]
    if {[llength $frames] < [dict get $options min_frames]} {
        error "[llength $frames] valid frames, [dict get $options min_frames] needed"
    }
    set errors {}
    foreach record $frames {
        foreach name [dict get $options edges] {
            lappend errors [error_pct $record $name]
        }
    }
    figure $bench error_pct [worst $errors]
    figure $bench tpw_us [us [dict get [lindex $frames end] width,[lindex [dict get $options edges] 0]]]
    figure $bench expected_us [us [dict get [lindex $frames end] expected]]
    figure $bench frames [llength $frames]
}

# end-point INL of pulse width against input, each point in % FS, and the worst magnitude
proc pulse_width::inl {inputs widths} {
    variable full_scale
    if {[llength $inputs] < 3 || [llength $inputs] != [llength $widths]} {
        error "INL needs three or more points, as many inputs as widths"
    }
    foreach value [concat $inputs $widths] {
        if {![string is double -strict $value]} {
            error "INL: not a number: $value"
        }
    }
    set points [lsort -real -index 0 [lmap x $inputs y $widths {list $x $y}]]
    lassign [lindex $points 0] x0 y0
    lassign [lindex $points end] x1 y1
    if {$x1 <= $x0} {
        error "INL needs two different inputs"
    }
    set slope [expr {double($y1 - $y0) / ($x1 - $x0)}]
    set worst 0.0
    set each {}
    foreach x $inputs y $widths {
        set deviation [expr {100.0 * ($y - ($y0 + $slope * ($x - $x0))) / $full_scale}]
        lappend each $deviation
        if {abs($deviation) > $worst} {set worst [expr {abs($deviation)}]}
    }
    return [list $worst $each]
}

# the largest |dy/dx| between neighbouring points, x in order
proc pulse_width::largest_slope {xs ys} {
    if {[llength $xs] < 2 || [llength $xs] != [llength $ys]} {
        error "a slope needs two or more points, as many x as y"
    }
    set worst 0.0
    for {set index 1} {$index < [llength $xs]} {incr index} {
        set step [expr {[lindex $xs $index] - [lindex $xs $index-1]}]
        if {$step <= 0} {
            error "the points are not in rising order"
        }
        set slope [expr {abs(double([lindex $ys $index] - [lindex $ys $index-1]) / $step)}]
        if {$slope > $worst} {set worst $slope}
    }
    return $worst
}

proc pulse_width::bench_linearity {bench files options} {
    variable full_scale
    set frames [valid_frames [frames [lindex $files 0] $options]]
    if {[llength $frames] < 3} {
        error "[llength $frames] valid frames, 3 needed for a line"
    }
    set name [lindex [dict get $options edges] 0]
    set inputs [lmap record $frames {dict get $record input}]
    set widths [lmap record $frames {dict get $record width,$name}]
    lassign [inl $inputs $widths] worst
    figure $bench inl_pct $worst
    set points [lsort -real -index 0 [lmap x $inputs y $widths {list $x $y}]]
    set slope [expr {([lindex $points end 1] - [lindex $points 0 1]) / ([lindex $points end 0] - [lindex $points 0 0])}]
    figure $bench gain_us_per_mv [expr {$slope * 1e3}]
    figure $bench frames [llength $frames]
}

# one file per temperature, named in -temperatures in the same order
proc pulse_width::bench_drift {bench files options} {
    set temperatures [dict get $options temperatures]
    if {[llength $temperatures] != [llength $files] || [llength $files] < 2} {
        error "drift needs one file per temperature, two or more"
    }
    set name [lindex [dict get $options edges] 0]
    set widths {}
    foreach path $files temperature $temperatures {
        set frames [valid_frames [frames $path $options]]
        if {[llength $frames] == 0} {
            error "$path: no valid frame"
        }
        set width [dict get [lindex $frames end] width,$name]
        lappend widths $width
        figure $bench [format "tpw_%gc_us" $temperature] [us $width]
    }
    figure $bench drift_us_per_c [largest_slope $temperatures [lmap width $widths {us $width}]]
}

# the first -clean valid frames have no ripple; every later valid frame has
proc pulse_width::bench_ripple {bench files options} {
    set frames [valid_frames [frames [lindex $files 0] $options]]
    set clean [dict get $options clean]
    if {[llength $frames] < $clean + 1} {
        error "[llength $frames] valid frames, $clean clean and one rippled needed"
    }
    set shifts {}
    foreach name [dict get $options edges] {
        set reference 0.0
        foreach record [lrange $frames 0 $clean-1] {
            set reference [expr {$reference + [dict get $record width,$name] / $clean}]
        }
        foreach record [lrange $frames $clean end] {
            lappend shifts [us [expr {[dict get $record width,$name] - $reference}]]
        }
    }
    figure $bench shift_us [tcl::mathfunc::max {*}[lmap value $shifts {expr {abs($value)}}]]
    figure $bench rippled_frames [expr {[llength $frames] - $clean}]

    # every frame's pulse at the first edge, clean ones first
    set name [lindex [dict get $options edges] 0]
    set index 0
    foreach record $frames {
        incr index
        figure $bench [format "tpw_frame%d_us" $index] [us [dict get $record width,$name]]
    }
}

# one file: the last valid frame before -split against the last one after it
proc pulse_width::bench_supply_dc {bench files options} {
    set split [dict get $options split]
    if {$split eq {}} {
        error "supply_dc needs -split"
    }
    set name [lindex [dict get $options edges] 0]
    set before {}
    set after {}
    foreach record [valid_frames [frames [lindex $files 0] $options]] {
        if {[dict get $record start] < $split} {
            set before $record
        } else {
            set after $record
        }
    }
    if {$before eq {} || $after eq {}} {
        error "supply_dc needs a valid frame on each side of $split s"
    }
    set low [us [dict get $before width,$name]]
    set high [us [dict get $after width,$name]]
    figure $bench tpw_low_us $low
    figure $bench tpw_high_us $high
    figure $bench tpw_change_us [expr {abs($high - $low)}]
}

# -events holds one list of event times for each file: the first valid frame
# after each event is judged, and the uncancelled frame before it is printed
proc pulse_width::bench_startup {bench files options} {
    set events [dict get $options events]
    if {[llength $events] != [llength $files]} {
        error "startup needs one list of -events for each file"
    }
    set errors {}
    set event_index 0
    foreach path $files file_events $events {
        set frames [frames $path $options]
        foreach event $file_events {
            set first_valid {}
            set first_any {}
            foreach record $frames {
                if {[dict get $record start] <= $event} continue
                if {$first_any eq {}} {set first_any $record}
                if {[dict get $record valid] && ![dict get $record overrange]} {
                    set first_valid $record
                    break
                }
            }
            incr event_index
            if {$first_valid eq {}} {
                error "$path: no valid frame after the event at $event s"
            }
            set worst_here [worst [lmap name [dict get $options edges] {error_pct $first_valid $name}]]
            lappend errors $worst_here
            figure $bench event${event_index}_error_pct $worst_here
            if {$first_any ne {} && ![dict get $first_any valid] && [dict exists $first_any expected]} {
                set value [error_pct $first_any [lindex [dict get $options edges] 0]]
                figure $bench event${event_index}_uncancelled_pct $value
            }
        }
    }
    figure $bench error_pct [worst $errors]
}

# spans, from the interpolated crossings, in which values lie above (or below) the threshold
proc pulse_width::spans {times values threshold side} {
    set inside [expr {([lindex $values 0] >= $threshold) == ($side eq "above")}]
    set start [expr {$inside ? [lindex $times 0] : {}}]
    set result {}
    set edges [lsort -real -index 0 [concat \
        [lmap time [crossings $times $values $threshold rise] {list $time rise}] \
        [lmap time [crossings $times $values $threshold fall] {list $time fall}]]]
    foreach edge $edges {
        lassign $edge time direction
        set entering [expr {($direction eq "rise") == ($side eq "above")}]
        if {$entering} {
            set start $time
        } elseif {$start ne {}} {
            lappend result [list $start $time]
            set start {}
        }
    }
    if {$start ne {}} {
        lappend result [list $start [lindex $times end]]
    }
    return $result
}

proc pulse_width::overlaps {first second} {
    set result {}
    foreach a $first {
        foreach b $second {
            set from [expr {max([lindex $a 0], [lindex $b 0])}]
            set to [expr {min([lindex $a 1], [lindex $b 1])}]
            if {$to > $from} {lappend result [list $from $to]}
        }
    }
    return [lsort -real -index 0 $result]
}

proc pulse_width::highest {times values from to} {
    set result [expr {max([level_at $times $values $from], [level_at $times $values $to])}]
    foreach time $times value $values {
        if {$time > $from && $time < $to && $value > $result} {set result $value}
    }
    return $result
}

# Highest level of each -hold column while the analog supply is above its present level and
# the logic supply below the level at which the logic is defined, one window for each ramp.
proc pulse_width::hold_figures {bench path options} {
    set wave [read_wave $path]
    set times [times $wave]
    lassign [dict get $options hold_supplies] analog logic
    lassign [dict get $options hold_levels] present defined
    if {$defined eq {} || ![string is double -strict $present] || ![string is double -strict $defined]} {
        error "-hold-levels needs the analog present level and the logic defined level"
    }
    set windows [overlaps [spans $times [column $wave $analog] $present above] \
        [spans $times [column $wave $logic] $defined below]]
    set expected [dict get $options hold_windows]
    if {[llength $windows] != $expected} {
        error "$path: [llength $windows] hold windows ($analog above $present V, $logic below $defined V), $expected expected"
    }
    set columns [lmap name [dict get $options hold] {column $wave $name}]
    set overall {}
    set index 0
    foreach window $windows {
        lassign $window from to
        incr index
        set line [format "hold window %d from_us=%.3f to_us=%.3f" $index [us $from] [us $to]]
        set worst {}
        foreach name [dict get $options hold] values $columns {
            set level [highest $times $values $from $to]
            append line [format " %s_v=%.4f" $name $level]
            if {$worst eq {} || $level > $worst} {set worst $level}
        }
        puts $line
        figure $bench hold${index}_v $worst
        if {$overall eq {} || $worst > $overall} {set overall $worst}
    }
    figure $bench hold_v $overall
}

proc pulse_width::bench_windows {bench files options} {
    foreach path $files {
        frames $path $options
    }
}

# command line

proc pulse_width::main {arguments} {
    set options [dict create bench windows name "" window v(ms2) edges {v(cmp)} levels {} \
        valid "" valid_delay 20e-6 charge "" sensor v(vsen) offset v(vos) discharge v(vdsg) \
        min_frames 1 temperatures {} clean 1 events {} split {} steps {} hold "" \
        hold_supplies {vdda vddl} hold_levels {} hold_windows 1]
    set files {}
    while {[llength $arguments] > 0} {
        set arguments [lassign $arguments word]
        switch -- $word {
            -bench        {set arguments [lassign $arguments value]; dict set options bench $value}
            -name         {set arguments [lassign $arguments value]; dict set options name $value}
            -window       {set arguments [lassign $arguments value]; dict set options window $value}
            -edges        {set arguments [lassign $arguments value]; dict set options edges $value}
            -levels       {set arguments [lassign $arguments value]; dict set options levels $value}
            -valid        {set arguments [lassign $arguments value]; dict set options valid $value}
            -charge       {set arguments [lassign $arguments value]; dict set options charge $value}
            -sensor       {set arguments [lassign $arguments value]; dict set options sensor $value}
            -offset       {set arguments [lassign $arguments value]; dict set options offset $value}
            -discharge    {set arguments [lassign $arguments value]; dict set options discharge $value}
            -min-frames   {set arguments [lassign $arguments value]; dict set options min_frames $value}
            -temperatures {set arguments [lassign $arguments value]; dict set options temperatures $value}
            -clean        {set arguments [lassign $arguments value]; dict set options clean $value}
            -events       {set arguments [lassign $arguments value]; dict set options events $value}
            -split        {set arguments [lassign $arguments value]; dict set options split $value}
            -steps        {set arguments [lassign $arguments value]; dict set options steps $value}
            -hold         {set arguments [lassign $arguments value]; dict set options hold $value}
            -hold-supplies {set arguments [lassign $arguments value]; dict set options hold_supplies $value}
            -hold-levels  {set arguments [lassign $arguments value]; dict set options hold_levels $value}
            -hold-windows {set arguments [lassign $arguments value]; dict set options hold_windows $value}
            default {
                if {[string index $word 0] eq "-"} {
                    error "unknown option $word"
                }
                lappend files $word
            }
        }
    }
    if {[llength $files] == 0} {
        error "no waveform file given"
    }
    set bench [dict get $options bench]
    set name [dict get $options name]
    if {$name eq ""} {set name $bench}
    if {[info commands ::pulse_width::bench_$bench] eq ""} {
        error "unknown bench $bench"
    }

    # relative names are in the run folder
    if {[info exists ::env(SIGNOFF_DIR)]} {
        set files [lmap path $files {file join $::env(SIGNOFF_DIR) $path}]
    }
    foreach path $files {
        report_frames [frames $path $options] $options
    }
    bench_$bench $name $files $options
    if {[dict get $options hold] ne ""} {
        foreach path $files {
            hold_figures $name $path $options
        }
    }
}

if {[info exists ::argv0] && [file tail $::argv0] eq "pulse_width.tcl"} {
    if {[catch {pulse_width::main $::argv} message]} {
        puts stderr "pulse_width: $message"
        exit 1
    }
}
