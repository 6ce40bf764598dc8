#!/usr/bin/env tclsh
# usage: tclsh tools/noise_tpw.tcl [-tsw S] [-vdsg V] [-input V] [-alpha A] [FOLDER]

namespace eval noise_tpw {
    variable boltzmann 1.380649e-23
    variable charge 1.602176634e-19
    variable pi [expr {acos(-1.0)}]
}

proc noise_tpw::fail {message} {
    error $message
}

# columns of an ngspice wrdata file with its vector names, frequency first
proc noise_tpw::read_spectrum {path column} {
    if {[catch {open $path r} handle]} {fail "cannot read $path"}
    set lines [split [string trim [read $handle]] \n]
    close $handle
    set names [lindex $lines 0]
    set index [lsearch -exact $names $column]
    if {[lindex $names 0] ne "frequency" || $index < 0} {
        fail "$path has no frequency and $column columns"
    }
    set spectrum {}
    set last 0.0
    foreach line [lrange $lines 1 end] {
        if {[llength $line] != [llength $names]} {fail "$path: bad row '$line'"}
        set frequency [lindex $line 0]
        set density [lindex $line $index]
        if {![string is double -strict $frequency] || ![string is double -strict $density]
                || [string match -nocase *nan* $frequency$density] || [string match -nocase *inf* $frequency$density]} {
            fail "$path: bad number in '$line'"
        }
        if {$frequency <= $last || $density < 0} {fail "$path: frequency not rising or density negative at '$line'"}
        lappend spectrum $frequency $density
        set last $frequency
    }
    if {[llength $spectrum] < 4} {fail "$path holds fewer than two frequencies"}
    return $spectrum
}

# density at one frequency, interpolated on log scales
proc noise_tpw::density_at {spectrum frequency} {
    foreach {f1 d1} $spectrum {f2 d2} [lrange $spectrum 2 end] {
        if {$f2 eq ""} break
        if {$frequency >= $f1 && $frequency <= $f2} {
            if {$d1 <= 0 || $d2 <= 0} {
                return [expr {$d1 + ($d2 - $d1)*($frequency - $f1)/($f2 - $f1)}]
            }
            return [expr {$d1*exp(log($d2/$d1)*log($frequency/$f1)/log($f2/$f1))}]
        }
    }
    fail "$frequency Hz is outside the spectrum"
}

# power density between two points as p1 (f/f1)^slope, or a straight line where one is zero
proc noise_tpw::power_law {f1 p1 f2 p2} {
    if {$p1 <= 0 || $p2 <= 0} {return {}}
    return [expr {log($p2/$p1)/log($f2/$f1)}]
}

proc noise_tpw::power_between {f1 p1 f2 p2 slope frequency} {
    if {$slope eq ""} {
        return [expr {$p1 + ($p2 - $p1)*($frequency - $f1)/($f2 - $f1)}]
    }
    return [expr {$p1*pow($frequency/$f1, $slope)}]
}

# integral of p1 (f/f1)^slope * f^extra from a to b
proc noise_tpw::power_integral {f1 p1 slope extra a b} {
    set exponent [expr {$slope + $extra + 1.0}]
    set scale [expr {$p1/pow($f1, $slope)}]
    if {abs($exponent) < 1e-9} {
        return [expr {$scale*log($b/$a)}]
    }
    return [expr {$scale*(pow($b, $exponent) - pow($a, $exponent))/$exponent}]
}

# integral of the squared density over the spectrum's range
proc noise_tpw::band_power {spectrum} {
    set total 0.0
    foreach {f1 d1} $spectrum {f2 d2} [lrange $spectrum 2 end] {
        if {$f2 eq ""} break
        set p1 [expr {$d1*$d1}]
        set p2 [expr {$d2*$d2}]
        set slope [power_law $f1 $p1 $f2 $p2]
        if {$slope eq ""} {
            set total [expr {$total + 0.5*($p1 + $p2)*($f2 - $f1)}]
        } else {
            set total [expr {$total + [power_integral $f1 $p1 $slope 0 $f1 $f2]}]
        }
    }
    return $total
}

proc noise_tpw::sinc2 {frequency window} {
    variable pi
    set x [expr {$pi*$frequency*$window}]
    if {$x < 1e-6} {return 1.0}
    return [expr {pow(sin($x)/$x, 2)}]
}

# Variance of the average over WINDOW seconds, the squared density through sinc^2. Above 64
# lobes sin^2 is replaced by its mean of one half, because the spectrum's points are too far
# apart there to follow each lobe.
proc noise_tpw::window_power {spectrum window} {
    variable pi
    set corner [expr {64.0/$window}]
    set total 0.0
    foreach {f1 d1} $spectrum {f2 d2} [lrange $spectrum 2 end] {
        if {$f2 eq ""} break
        set p1 [expr {$d1*$d1}]
        set p2 [expr {$d2*$d2}]
        set slope [power_law $f1 $p1 $f2 $p2]

        # lobes followed point by point, Simpson's rule
        set top [expr {min($f2, $corner)}]
        if {$f1 < $top} {
            set steps [expr {max(4, 2*int(ceil(($top - $f1)*16.0*$window)))}]
            set step [expr {($top - $f1)/$steps}]
            set sum 0.0
            for {set i 0} {$i <= $steps} {incr i} {
                set frequency [expr {$f1 + $i*$step}]
                set weight [expr {($i == 0 || $i == $steps) ? 1 : (($i % 2) ? 4 : 2)}]
                set sum [expr {$sum + $weight*[power_between $f1 $p1 $f2 $p2 $slope $frequency]*[sinc2 $frequency $window]}]
            }
            set total [expr {$total + $sum*$step/3.0}]
        }

        # lobes averaged
        set bottom [expr {max($f1, $corner)}]
        if {$bottom < $f2} {
            set scale [expr {1.0/(2.0*pow($pi*$window, 2))}]
            if {$slope eq ""} {
                set rise [expr {($p2 - $p1)/($f2 - $f1)}]
                set start [expr {$p1 - $rise*$f1}]
                set part [expr {$start*(1.0/$bottom - 1.0/$f2) + $rise*log($f2/$bottom)}]
            } else {
                set part [power_integral $f1 $p1 $slope -2 $bottom $f2]
            }
            set total [expr {$total + $scale*$part}]
        }
    }
    return $total
}

# rms input noise in the bandwidth of a stage: output noise over the gain at the lowest frequency
proc noise_tpw::stage_rms {input output} {
    set gain [expr {[lindex $output 1]/[lindex $input 1]}]
    if {!($gain > 0)} {fail "no gain at the lowest frequency"}
    return [expr {sqrt([band_power $output])/$gain}]
}

# name = value lines
proc noise_tpw::read_values {path} {
    if {[catch {open $path r} handle]} {fail "cannot read $path"}
    set values {}
    foreach line [split [read $handle] \n] {
        if {[regexp {^\s*(\S+)\s*=\s*(\S+)\s*$} $line -> name value]} {
            if {![string is double -strict $value] || [string match -nocase *nan* $value]} {
                fail "$path: bad value of $name"
            }
            dict set values $name $value
        }
    }
    close $handle
    return $values
}

# share of the rhigh resistors (r3_cmc elements, named nr1 in the kit's subcircuit)
proc noise_tpw::rhigh_share {path} {
    set values [read_values $path]
    if {![dict exists $values inoise_total]} {fail "$path has no inoise_total"}
    set resistors 0.0
    set count 0
    dict for {name value} $values {
        if {[regexp {^inoise_total_.*\.nr1$} $name]} {
            set resistors [expr {$resistors + $value*$value}]
            incr count
        }
    }
    if {$count == 0 || $resistors <= 0} {fail "$path holds no noise of an rhigh resistor"}
    return [expr {100.0*$resistors/pow([dict get $values inoise_total], 2)}]
}

proc noise_tpw::main {arguments} {
    variable boltzmann
    variable charge
    set tsw 0.5e-3
    set vdsg 0.3
    set input 0.165
    set alpha 0.9
    set folder [expr {[info exists ::env(SIGNOFF_DIR)] ? $::env(SIGNOFF_DIR) : "."}]
    while {[llength $arguments]} {
        set arguments [lassign $arguments word]
        switch -- $word {
            -tsw    {set arguments [lassign $arguments tsw]}
            -vdsg   {set arguments [lassign $arguments vdsg]}
            -input  {set arguments [lassign $arguments input]}
            -alpha  {set arguments [lassign $arguments alpha]}
            default {
                if {[string index $word 0] eq "-"} {fail "unknown option $word"}
                set folder $word
            }
        }
    }
    foreach value [list $tsw $vdsg $input $alpha] {
        if {![string is double -strict $value] || $value <= 0} {fail "bad option value $value"}
    }

    set sensor [read_spectrum [file join $folder sensor.txt] inoise_spectrum]
    set offset [read_spectrum [file join $folder offset.txt] inoise_spectrum]
    set ctat [read_spectrum [file join $folder ctat.txt] onoise_spectrum]
    set charge_total [read_spectrum [file join $folder charge.txt] inoise_spectrum]
    set discharge [read_spectrum [file join $folder discharge_loop.txt] inoise_spectrum]
    set discharge_total [read_spectrum [file join $folder discharge.txt] inoise_spectrum]
    set comparator_input [read_spectrum [file join $folder comparator.txt] inoise_spectrum]
    set comparator_output [read_spectrum [file join $folder comparator.txt] onoise_spectrum]
    set values [read_values [file join $folder slope.txt]]
    if {![dict exists $values slope_mv_per_us]} {fail "no discharge slope in $folder/slope.txt"}
    set slope [dict get $values slope_mv_per_us]
    if {$slope <= 0} {fail "discharge slope not positive"}
    set rhigh [rhigh_share [file join $folder devices_1khz.txt]]

    puts "note: an estimate from ngspice .noise at each phase's dc point, which has no periodic noise analysis"
    puts [format "note: spectra from %g Hz to %g Hz, noise below the lowest frequency is left to drift" \
        [lindex $sensor 0] [lindex $sensor end-1]]

    # densities
    foreach {name spectrum} [list sensor $sensor offset $offset ctat $ctat discharge $discharge comparator $comparator_input] {
        foreach {label frequency} {10hz 10 100hz 100 1khz 1000} {
            puts [format "%s_nv_%s = %.4g" $name $label [expr {1e9*[density_at $spectrum $frequency]}]]
        }
    }
    puts [format "sensor_rhigh_pct = %.3g" $rhigh]

    # charge phase, averaged over Tsw
    set tpw [expr {2.0*$input*$tsw/$vdsg}]
    set charge_gain [expr {2.0*$tsw/$vdsg*1e6}]
    set sensor_us [expr {$charge_gain*sqrt([window_power $sensor $tsw])}]
    set offset_us [expr {$charge_gain*sqrt([window_power $offset $tsw])}]
    set ctat_us [expr {$charge_gain*sqrt([window_power $ctat $tsw])}]
    set charge_us [expr {$charge_gain*sqrt([window_power $charge_total $tsw])}]
    set cdm_charge_us [expr {sqrt(max(0.0, $charge_us**2 - $sensor_us**2 - $offset_us**2))}]

    # discharge, averaged over Tpw
    set discharge_gain [expr {$tpw/$vdsg*1e6}]
    set discharge_us [expr {$discharge_gain*sqrt([window_power $discharge $tpw])}]
    set discharge_total_us [expr {$discharge_gain*sqrt([window_power $discharge_total $tpw])}]
    set cdm_discharge_us [expr {sqrt(max(0.0, $discharge_total_us**2 - $discharge_us**2))}]

    # each trip error enters two frames
    set comparator_uv [expr {1e6*[stage_rms $comparator_input $comparator_output]}]
    set comparator_us [expr {sqrt(2.0)*$comparator_uv*1e-3/$slope}]

    set total_us [expr {sqrt($charge_us**2 + $discharge_total_us**2 + $comparator_us**2)}]
    set kt [expr {$boltzmann*300.15/$charge}]
    set us_per_ph [expr {2.303*$kt*$alpha*$charge_gain}]

    puts [format "tpw_window_us = %.4g" [expr {$tpw*1e6}]]
    puts [format "sensor_tpw_us = %.4g" $sensor_us]
    puts [format "offset_tpw_us = %.4g" $offset_us]
    puts [format "ctat_tpw_us = %.4g" $ctat_us]
    puts [format "cdm_charge_tpw_us = %.4g" $cdm_charge_us]
    puts [format "charge_tpw_us = %.4g" $charge_us]
    puts [format "discharge_tpw_us = %.4g" $discharge_us]
    puts [format "cdm_discharge_tpw_us = %.4g" $cdm_discharge_us]
    puts [format "discharge_total_tpw_us = %.4g" $discharge_total_us]
    puts [format "comparator_uv = %.4g" $comparator_uv]
    puts [format "comparator_tpw_us = %.4g" $comparator_us]
    puts [format "tpw_noise_us = %.4g" $total_us]
    puts [format "us_per_ph = %.4g" $us_per_ph]
    puts [format "resolution_ph = %.4g" [expr {$total_us/$us_per_ph}]]
    puts "note: the offset loop's figure holds the CTAT's own noise on VOS, so ctat_tpw_us is that share and is not added again"
    puts "note: tpw_noise_us adds in power the charge and the discharge noise read at Cp (loops, CTAT, bias and CDM mirrors) and the comparator"
}

if {[info exists ::argv0] && [file tail $::argv0] eq "noise_tpw.tcl"} {
    if {[catch {noise_tpw::main $::argv} message]} {
        puts stderr "noise_tpw: $message"
        exit 1
    }
}
