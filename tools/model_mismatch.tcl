#!/usr/bin/env tclsh
# usage: tclsh tools/model_mismatch.tcl ?-j JOBS? NOMINAL_RUN SAMPLE_FOLDER CSV ?COUNT? ?SEED?
# Draws the model's offsets, resistors, ratios and Vos about the nominal fit in NOMINAL_RUN, each
# with the sigma of the mismatch samples in SAMPLE_FOLDER (tt_sample_*), converts 30, 165
# and 300 mV with every draw in Icarus, and writes the spread of the error as CSV.

set root [pwd]
source [file join $root tools model_compare.tcl]

namespace eval model_mismatch {
    # drawn parameters, each as relative or absolute spread; R_VDSG is the same resistor
    # as R_VOS and follows its draw
    variable drawn {
        OFFSET_SENSOR absolute R_SENSOR relative OFFSET_VOS absolute R_VOS relative
        OFFSET_VDSG absolute COPY relative CHARGE_RATIO relative DISCHARGE_RATIO relative
        TRIP_OFFSET absolute VOS_REF absolute
    }
    variable inputs {0.030 0.165 0.300}
    variable full_scale_us 1000.0
}

proc model_mismatch::fail {message} {
    puts stderr "model_mismatch: $message"
    exit 1
}

# sample sigma of each drawn parameter, relative to the sample mean where the spread is relative
proc model_mismatch::spreads {samples} {
    variable drawn
    if {[llength $samples] < 10} {error "[llength $samples] mismatch samples, at least 10 needed"}
    set result [dict create]
    foreach {name kind} $drawn {
        set values {}
        foreach sample $samples {
            if {![dict exists $sample $name]} {error "a mismatch sample has no $name"}
            lappend values [dict get $sample $name]
        }
        set count [llength $values]
        set mean [expr {[tcl::mathop::+ {*}$values] / $count}]
        set sum 0.0
        foreach value $values {set sum [expr {$sum + ($value - $mean) ** 2}]}
        set sigma [expr {sqrt($sum / ($count - 1))}]
        if {$kind eq "relative"} {
            if {$mean == 0} {error "$name has a zero mean"}
            set sigma [expr {$sigma / abs($mean)}]
        }
        dict set result $name $sigma
    }
    return $result
}

# Box-Muller on Tcl's seeded generator, so a seed gives the same draws on every machine
proc model_mismatch::gaussian {} {
    set first [expr {rand()}]
    while {$first == 0.0} {set first [expr {rand()}]}
    set second [expr {rand()}]
    return [expr {sqrt(-2.0 * log($first)) * cos(2.0 * acos(-1.0) * $second)}]
}

proc model_mismatch::draw {nominal spreads} {
    variable drawn
    set result $nominal
    foreach {name kind} $drawn {
        set sigma [dict get $spreads $name]
        set value [dict get $nominal $name]
        set deviation [gaussian]
        if {$kind eq "relative"} {
            set value [expr {$value * (1.0 + $sigma * $deviation)}]
            if {$name eq "R_VOS"} {
                dict set result R_VDSG [expr {[dict get $nominal R_VDSG] * (1.0 + $sigma * $deviation)}]
            }
        } else {
            set value [expr {$value + $sigma * $deviation}]
        }
        dict set result $name $value
    }
    return $result
}

proc model_mismatch::write_parameters {path parameters} {
    set handle [open $path w]
    puts $handle "`timescale 1ns / 1ps\n\nmodule model_parameters;"
    dict for {name value} $parameters {
        puts $handle [format "    defparam pamtri_model_tb.model.%s = %.12g;" $name $value]
    }
    puts $handle "endmodule"
    close $handle
}

# conversion error of each input in % FS, from the model's frame lines; the first frame
# follows the precharge and is discarded
proc model_mismatch::errors {text vdsg} {
    variable inputs
    variable full_scale_us
    set frames [model_compare::model_frames $text]
    if {[llength $frames] != [llength $inputs] + 1} {
        error "the model ran [llength $frames] frames, [expr {[llength $inputs] + 1}] expected"
    }
    set result {}
    foreach frame [lrange $frames 1 end] input $inputs {
        if {![dict get $frame valid] || [dict get $frame overrange] || [dict get $frame no_pulse]} {
            error "frame [dict get $frame index] at $input V is not a valid pulse"
        }
        set ideal [expr {2.0 * $input * 500.0 / $vdsg}]
        lappend result [expr {100.0 * ([dict get $frame tpw_us] - $ideal) / $full_scale_us}]
    }
    return $result
}

proc model_mismatch::statistics {values} {
    set count [llength $values]
    set mean [expr {[tcl::mathop::+ {*}$values] / $count}]
    set sum 0.0
    foreach value $values {set sum [expr {$sum + ($value - $mean) ** 2}]}
    set sigma [expr {sqrt($sum / ($count - 1))}]
    return [list $mean $sigma [tcl::mathfunc::min {*}$values] [tcl::mathfunc::max {*}$values]]
}

# one model run a draw, at most $jobs at a time, each in a folder of its own; returns the
# errors of every draw in the order drawn
proc model_mismatch::run_all {work draws jobs} {
    variable pending
    variable results
    variable running 0
    global root
    set stimulus [file join $work stimulus.txt]
    set sources [lmap name {pamtri_model.sv pamtri_isfet.sv pamtri_model_tb.sv} {file join $root model $name}]
    set pending {}
    set results [dict create]
    set index 0
    foreach parameters $draws {
        lappend pending $index $parameters
        incr index
    }
    for {set worker 0} {$worker < $jobs} {incr worker} {
        file mkdir [file join $work worker$worker]
        start $work $worker $sources $stimulus
    }
    while {$running > 0} {vwait model_mismatch::running}
    if {[dict exists $results error]} {error [dict get $results error]}
    return [lmap index [lsort -integer [dict keys $results]] {dict get $results $index}]
}

proc model_mismatch::start {work worker sources stimulus} {
    variable pending
    variable running
    variable results
    if {[llength $pending] == 0 || [dict exists $results error]} return
    set pending [lassign $pending index parameters]
    set folder [file join $work worker$worker]
    set defparams [file join $folder parameters.sv]
    set image [file join $folder model.vvp]
    write_parameters $defparams $parameters
    set command [list sh -c {iverilog -g2012 -Wall -o "$1" "$2" "$3" "$4" "$5" 2>&1 && vvp -n "$1" "+stimulus=$6" 2>&1} \
        model $image {*}$sources $defparams $stimulus]
    set channel [open |$command r]
    incr running
    fileevent $channel readable [list model_mismatch::finish $channel $work $worker $sources $stimulus \
        $index [dict get $parameters VDSG] ""]
}

proc model_mismatch::finish {channel work worker sources stimulus index vdsg text} {
    variable running
    variable results
    append text [read $channel]
    if {![eof $channel]} {
        fileevent $channel readable [list model_mismatch::finish $channel $work $worker $sources $stimulus \
            $index $vdsg $text]
        return
    }
    if {[catch {close $channel} message]} {
        dict set results error "model run $index: $message"
    } elseif {[catch {errors $text $vdsg} errors]} {
        dict set results error "model run $index: $errors"
    } else {
        dict set results $index $errors
    }
    start $work $worker $sources $stimulus
    incr running -1
}

proc model_mismatch::main {argv} {
    variable inputs
    variable drawn
    global root
    set jobs 1
    if {[lindex $argv 0] eq "-j"} {
        set jobs [lindex $argv 1]
        set argv [lrange $argv 2 end]
        if {![string is integer -strict $jobs] || $jobs < 1} {fail "-j needs a count of runs"}
    }
    lassign $argv nominal_run sample_folder csv count seed
    if {[llength $argv] < 3 || [llength $argv] > 5} {
        fail "usage: tclsh tools/model_mismatch.tcl ?-j JOBS? NOMINAL_RUN SAMPLE_FOLDER CSV ?COUNT? ?SEED?"
    }
    if {$count eq ""} {set count 1000}
    if {$seed eq ""} {set seed 1}
    if {![string is integer -strict $count] || $count < 2} {fail "COUNT '$count' is no count"}
    if {![string is integer -strict $seed]} {fail "SEED '$seed' is no integer"}

    if {[catch {model_compare::read_parameters [file join $nominal_run model_parameters.sv]} nominal]} {fail $nominal}
    set samples {}
    foreach folder [lsort -dictionary [glob -nocomplain -type d [file join $sample_folder tt_sample_*]]] {
        if {[catch {model_compare::read_parameters [file join $folder model_parameters.sv]} sample]} {fail $sample}
        lappend samples $sample
    }
    if {[catch {spreads $samples} spreads]} {fail $spreads}

    set work [file join $root build model_mismatch [file rootname [file tail $csv]]]
    file delete -force $work
    file mkdir $work
    set handle [open [file join $work stimulus.txt] w]
    # sensor voltages above the nominal Vos, so that a drawn Vos moves the input as it does on a die
    set vos [dict get $nominal VOS_REF]
    puts $handle "vsen [expr {$vos + 0.165}] 27 27"
    foreach input $inputs {puts $handle "vsen [expr {$vos + $input}] 27 27"}
    close $handle

    # the nominal model first, then every draw, all drawn before any run so that the
    # draws follow the seed alone
    expr {srand($seed)}
    set draws [list $nominal]
    for {set index 1} {$index <= $count} {incr index} {lappend draws [draw $nominal $spreads]}
    if {[catch {run_all $work $draws $jobs} results]} {fail $results}

    set errors {}
    set gains {}
    set calibrated {}
    foreach result $results {
        lassign $result low middle high

        # two-point calibration at 30 and 300 mV, judged at mid-scale
        set gain [expr {1.0 + ($high - $low) / 90.0}]
        set residual [expr {$middle - ($low + ($high - $low) * (0.165 - 0.030) / 0.270)}]
        if {![info exists nominal_errors]} {
            set nominal_errors $result
            set nominal_gain $gain
            continue
        }
        lappend errors $result
        lappend gains [expr {100.0 * ($gain - 1.0)}]
        lappend calibrated $residual
    }

    set handle [open $csv w]
    puts $handle "# generated by tools/model_mismatch.tcl (make model-mismatch), $count draws with seed $seed"
    puts $handle "# sigmas from [llength $samples] mismatch samples in $sample_folder:[join [lmap {name kind} $drawn {format { %s %.4g%s} $name [dict get $spreads $name] [expr {$kind eq "relative" ? "" : " V"}]}] ,]"
    puts $handle "figure,nominal,mean,sigma,minimum,maximum,mean_minus_3sigma,mean_plus_3sigma"
    foreach input $inputs column {0 1 2} {
        set values [lmap row $errors {lindex $row $column}]
        lassign [statistics $values] mean sigma minimum maximum
        set name [format "error_%dmv_pct" [expr {round(1000 * $input)}]]
        set line [format "%s,%.4f,%.4f,%.4f,%.4f,%.4f,%.4f,%.4f" $name [lindex $nominal_errors $column] \
            $mean $sigma $minimum $maximum [expr {$mean - 3 * $sigma}] [expr {$mean + 3 * $sigma}]]
        puts $handle $line
        puts [format "%s mean = %.4f sigma = %.4f minimum = %.4f maximum = %.4f" $name $mean $sigma $minimum $maximum]
    }
    lassign [statistics $gains] mean sigma minimum maximum
    puts $handle [format "gain_error_pct,%.4f,%.4f,%.4f,%.4f,%.4f,%.4f,%.4f" [expr {100.0 * ($nominal_gain - 1.0)}] \
        $mean $sigma $minimum $maximum [expr {$mean - 3 * $sigma}] [expr {$mean + 3 * $sigma}]]
    puts [format "gain_error_pct mean = %.4f sigma = %.4f" $mean $sigma]
    lassign [statistics $calibrated] mean sigma minimum maximum
    puts $handle [format "calibrated_165mv_pct,,%.4f,%.4f,%.4f,%.4f,%.4f,%.4f" $mean $sigma $minimum $maximum \
        [expr {$mean - 3 * $sigma}] [expr {$mean + 3 * $sigma}]]
    puts [format "calibrated_165mv_pct mean = %.4f sigma = %.4f" $mean $sigma]
    close $handle
    puts "wrote $csv"
}

if {[info script] eq $::argv0} {
    model_mismatch::main $argv
}
