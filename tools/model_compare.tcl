#!/usr/bin/env tclsh
# Compares the model's pulse widths with the whole circuit's, frame by frame, and reads the
# model's parameter files.

namespace eval model_compare {
    variable full_scale 1e-3
}

# The circuit's frames in order, each with its charge-phase average of VSEN and the pulse
# at the first edge column; the pulse_width tool reads the windows.
proc model_compare::circuit_frames {path options} {
    set wave [pulse_width::read_wave $path]
    set times [pulse_width::times $wave]
    set charge [pulse_width::column $wave [dict get $options charge]]
    set sensor [pulse_width::column $wave [dict get $options sensor]]
    set offset [pulse_width::column $wave [dict get $options offset]]
    set threshold [pulse_width::threshold $options [dict get $options charge] $charge]
    set rises [pulse_width::crossings $times $charge $threshold rise]
    set falls [pulse_width::crossings $times $charge $threshold fall]
    set edge [lindex [dict get $options edges] 0]

    set result {}
    foreach record [pulse_width::frames $path $options] {
        set start [dict get $record start]
        set width [dict get $record width,$edge]
        set frame [dict create index [dict get $record index] valid [dict get $record valid] \
            overrange [dict get $record overrange] tpw $width vsen {} vos {}]

        # an invalid frame may lack its charge phase (after reset), and then has no input
        set charge_start {}
        foreach rise $rises {
            if {$rise < $start} {set charge_start $rise}
        }
        set charge_end [pulse_width::first_after $falls $charge_start inf]
        if {$charge_start eq {} || $charge_end eq {} || $charge_end > $start + 1e-6} {
            if {[dict get $record valid]} {
                error "$path: window [dict get $record index] has no charge phase that ends at the window"
            }
        } else {
            dict set frame vsen [pulse_width::average $times $sensor $charge_start $charge_end]
            dict set frame vos [pulse_width::average $times $offset $charge_start $charge_end]
        }
        lappend result $frame
    }
    return $result
}

# frame lines of the model testbench
proc model_compare::model_frames {text} {
    set result {}
    foreach line [split $text \n] {
        if {[regexp {ERROR|FATAL|Error} $line]} {
            error "model output: $line"
        }
        if {![string match "frame *" $line]} continue
        set record [dict create index [lindex $line 1]]
        foreach field [lrange $line 2 end] {
            if {![regexp {^(\w+)=(\S+)$} $field -> name value]} {
                error "model output: cannot read '$field' in '$line'"
            }
            dict set record $name $value
        }
        foreach name {valid vsen vos tpw_us count overrange no_pulse} {
            if {![dict exists $record $name]} {
                error "model output: no $name in '$line'"
            }
            if {![string is double -strict [dict get $record $name]]} {
                error "model output: $name is not a number in '$line'"
            }
        }
        lappend result $record
    }
    if {![regexp -line {^frames = (\d+)$} $text -> count] || $count != [llength $result]} {
        error "model output: the frame count is missing or does not match the frame lines"
    }
    return $result
}

# the largest |model - circuit| in % FS, and each difference in order
proc model_compare::differences {model_widths circuit_widths} {
    variable full_scale
    if {[llength $model_widths] == 0 || [llength $model_widths] != [llength $circuit_widths]} {
        error "[llength $model_widths] model and [llength $circuit_widths] circuit pulses; they must pair up"
    }
    set worst 0.0
    set each {}
    foreach model $model_widths circuit $circuit_widths {
        if {![string is double -strict $model] || ![string is double -strict $circuit]} {
            error "a pulse width is not a number: model $model, circuit $circuit"
        }
        set difference [expr {100.0 * ($model - $circuit) / $full_scale}]
        lappend each $difference
        if {abs($difference) > $worst} {set worst [expr {abs($difference)}]}
    }
    return [list $worst $each]
}

# defparam lines of a model_parameters.sv as a dict
proc model_compare::read_parameters {path} {
    if {![file isfile $path]} {error "$path: no such file"}
    set handle [open $path r]
    set text [read $handle]
    close $handle
    set result [dict create]
    foreach line [split $text \n] {
        if {[regexp {defparam \S+\.(\w+) = (\S+);} $line -> name value]} {
            if {![string is double -strict $value]} {error "$path: '$value' of $name is no number"}
            dict set result $name $value
        }
    }
    if {[dict size $result] == 0} {error "$path: no defparam"}
    return $result
}
