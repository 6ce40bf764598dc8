#!/usr/bin/env tclsh
# Fits the parameters of model/pamtri_model.sv to the figures of the model bench's block runs.

namespace eval model_fit {}

# "name = number" lines of a log; each name may appear once
proc model_fit::read_figures {path} {
    if {![file isfile $path]} {
        error "$path: no such file"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    set figures {}
    foreach line [split $text \n] {
        if {[regexp {^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$} $line -> name value]} {
            if {[dict exists $figures $name]} {
                error "$path: $name is printed twice"
            }
            dict set figures $name $value
        }
    }
    return $figures
}

proc model_fit::number {figures name} {
    if {![dict exists $figures $name]} {
        error "no figure $name"
    }
    set value [dict get $figures $name]
    if {![string is double -strict $value] || $value != $value || abs($value) > 1e300} {
        error "$name is not a number: $value"
    }
    return $value
}

# least-squares line; returns slope and intercept
proc model_fit::line {xs ys} {
    set count [llength $xs]
    if {$count < 2 || $count != [llength $ys]} {
        error "a line needs two or more points, as many x as y"
    }
    set mean_x [expr {[tcl::mathop::+ {*}$xs] / double($count)}]
    set mean_y [expr {[tcl::mathop::+ {*}$ys] / double($count)}]
    set sxx 0.0
    set sxy 0.0
    foreach x $xs y $ys {
        set sxx [expr {$sxx + ($x - $mean_x) ** 2}]
        set sxy [expr {$sxy + ($x - $mean_x) * ($y - $mean_y)}]
    }
    if {$sxx == 0.0} {
        error "a line needs two different x"
    }
    set slope [expr {$sxy / $sxx}]
    return [list $slope [expr {$mean_y - $slope * $mean_x}]]
}

# least-squares y = a + b (x - x0) + c (x - x0)^2; returns a b c
proc model_fit::quadratic {xs ys x0} {
    set count [llength $xs]
    if {$count < 3 || $count != [llength $ys]} {
        error "a quadratic needs three or more points, as many x as y"
    }
    # normal equations, solved by Cramer's rule
    set s {0.0 0.0 0.0 0.0 0.0}
    set t {0.0 0.0 0.0}
    foreach x $xs y $ys {
        set d [expr {double($x) - $x0}]
        for {set power 0} {$power < 5} {incr power} {
            lset s $power [expr {[lindex $s $power] + $d ** $power}]
        }
        for {set power 0} {$power < 3} {incr power} {
            lset t $power [expr {[lindex $t $power] + $y * $d ** $power}]
        }
    }
    lassign $s s0 s1 s2 s3 s4
    lassign $t t0 t1 t2
    set det [determinant $s0 $s1 $s2 $s1 $s2 $s3 $s2 $s3 $s4]
    if {abs($det) < 1e-30 * max(1.0, $s4 ** 3)} {
        error "a quadratic needs three different x"
    }
    set a [expr {[determinant $t0 $s1 $s2 $t1 $s2 $s3 $t2 $s3 $s4] / $det}]
    set b [expr {[determinant $s0 $t0 $s2 $s1 $t1 $s3 $s2 $t2 $s4] / $det}]
    set c [expr {[determinant $s0 $s1 $t0 $s1 $s2 $t1 $s2 $s3 $t2] / $det}]
    return [list $a $b $c]
}

proc model_fit::determinant {a b c d e f g h i} {
    return [expr {$a * ($e * $i - $f * $h) - $b * ($d * $i - $f * $g) + $c * ($d * $h - $e * $g)}]
}

# columns of an ngspice wrdata file with vector names, as a list of rows
proc model_fit::read_table {path columns} {
    if {![file isfile $path]} {
        error "$path: no such file"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    if {[string index $text end] ne "\n"} {
        error "$path: truncated (last line has no end)"
    }
    set rows {}
    set header 1
    foreach line [split [string trim $text] \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        if {$header} {
            if {[llength $line] != $columns} {
                error "$path: header has [llength $line] columns, $columns expected"
            }
            set header 0
            continue
        }
        if {[llength $line] != $columns} {
            error "$path: [llength $line] fields in '$line', $columns expected"
        }
        foreach field $line {
            if {![string is double -strict $field]} {
                error "$path: not a number: $field"
            }
        }
        lappend rows $line
    }
    if {[llength $rows] == 0} {
        error "$path: no data"
    }
    return $rows
}

# V-I converter: I = (V - offset) / R from points sampled as NAME_v_K and NAME_a_K
proc model_fit::converter {figures name} {
    set volts {}
    set amps {}
    for {set index 0} {[dict exists $figures ${name}_v_$index]} {incr index} {
        lappend volts [number $figures ${name}_v_$index]
        lappend amps [number $figures ${name}_a_$index]
    }
    if {[llength $volts] < 2} {
        error "the $name converter needs two or more points"
    }
    lassign [line $volts $amps] slope intercept
    if {$slope <= 0.0} {
        error "the $name converter's current does not rise with its input"
    }
    set worst 0.0
    foreach v $volts i $amps {
        set worst [expr {max($worst, abs($i - ($slope * $v + $intercept)))}]
    }
    return [dict create resistance [expr {1.0 / $slope}] offset [expr {-$intercept / $slope}] \
        residual_a $worst]
}

# Vos(T) of the held tap, a quadratic about the reference temperature
proc model_fit::offset_voltage {rows reference} {
    set temperatures [lmap row $rows {lindex $row 0}]
    set volts [lmap row $rows {lindex $row 1}]
    lassign [quadratic $temperatures $volts $reference] level slope curvature
    set worst 0.0
    foreach t $temperatures v $volts {
        set d [expr {$t - $reference}]
        set worst [expr {max($worst, abs($v - ($level + $slope * $d + $curvature * $d * $d)))}]
    }
    return [dict create level $level slope $slope curvature $curvature residual_v $worst \
        low [tcl::mathfunc::min {*}$temperatures] high [tcl::mathfunc::max {*}$temperatures]]
}

# charge mirror: Icp = (Isen - copy Imul) / ratio at two Cp levels, the copy at the lower one
proc model_fit::charge {figures reference} {
    set small [number $figures charge_small_difference_a]
    set large [number $figures charge_large_difference_a]
    set step [number $figures charge_copy_step_a]
    set low_v [number $figures cp_low_v]
    set high_v [number $figures cp_high_v]
    set low_small [number $figures charge_small_a]
    set low_large [number $figures charge_large_a]
    set low_copy [number $figures charge_copy_a]
    set high_small [number $figures charge_high_small_a]
    set high_large [number $figures charge_high_large_a]
    if {$low_large <= $low_small || $high_large <= $high_small} {
        error "the charge current does not rise with the difference current"
    }
    if {$high_v <= $low_v} {
        error "the Cp levels of the charge runs are not in order"
    }
    set ratio_low [expr {($large - $small) / ($low_large - $low_small)}]
    set ratio_high [expr {($large - $small) / ($high_large - $high_small)}]
    set copy [expr {($low_large - $low_copy) * $ratio_low / $step}]
    set slope [expr {($ratio_high - $ratio_low) / ($high_v - $low_v)}]
    return [dict create copy $copy ratio [expr {$ratio_low - $slope * ($low_v - $reference)}] \
        ratio_slope $slope]
}

# discharge mirror: Icp = Imul / ratio at two Cp levels
proc model_fit::discharge {figures reference input} {
    set low_v [number $figures cp_low_v]
    set high_v [number $figures cp_high_v]
    set low [number $figures discharge_low_a]
    set high [number $figures discharge_high_a]
    if {$low <= 0.0 || $high <= 0.0} {
        error "the discharge current is not positive"
    }
    if {$high_v <= $low_v} {
        error "the Cp levels of the discharge runs are not in order"
    }
    set ratio_low [expr {$input / $low}]
    set ratio_high [expr {$input / $high}]
    set slope [expr {($ratio_high - $ratio_low) / ($high_v - $low_v)}]
    return [dict create ratio [expr {$ratio_low - $slope * ($low_v - $reference)}] ratio_slope $slope]
}

# Cp and its leakage from the slopes with a known current in, none and out
proc model_fit::capacitor {figures} {
    set known [number $figures known_a]
    set plus [number $figures plus_slope_v_per_s]
    set none [number $figures none_slope_v_per_s]
    set minus [number $figures minus_slope_v_per_s]
    if {$plus <= $minus} {
        error "Cp does not charge faster with the known current in than out"
    }
    set capacitance [expr {2.0 * $known / ($plus - $minus)}]
    return [dict create capacitance $capacitance leakage [expr {0.0 - $capacitance * $none}]]
}

# comparator: trip points from the slow ramps, delay from the Cp level at the CMP fall
# in a free discharge
proc model_fit::comparator {held free} {
    set fall [number $held trip_fall_offset_v]
    set rise [number $held trip_rise_offset_v]
    set slope [number $free discharge_slope_v_per_s]
    set at_fall [number $free cmp_fall_offset_v]
    if {$slope <= 0.0} {
        error "Cp does not fall in the free discharge"
    }
    if {$rise < $fall} {
        error "the rising trip point lies below the falling one"
    }
    set delay [expr {($fall - $at_fall) / $slope}]
    if {$delay < 0.0} {
        error "the CMP fall comes before Cp reaches the trip point"
    }
    return [dict create offset $fall hysteresis [expr {$rise - $fall}] delay $delay]
}
