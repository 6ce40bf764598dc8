#!/usr/bin/env tclsh
# Tests of tools/noise_tpw.tcl on spectra with a known answer, written here.

set root [file normalize [file join [file dirname [info script]] ..]]
set tool [file join $root tools noise_tpw.tcl]
source $tool
set folder [file join $root build tests noise_tpw]
file delete -force $folder
file mkdir $folder
set failed 0
set pi [expr {acos(-1.0)}]

proc check {name condition} {
    global failed
    if {$condition} {
        puts "ok   $name"
    } else {
        incr failed
        puts "FAIL $name"
    }
}

proc near {value expected tolerance} {
    return [expr {abs($value/$expected - 1.0) < $tolerance}]
}

proc write {name text} {
    global folder
    set handle [open [file join $folder $name] w]
    puts -nonewline $handle $text
    close $handle
}

# 20 points a decade from 0.1 Hz to 1 GHz, as ngspice's wrdata writes them
proc spectrum {name density {pole 0}} {
    set text " frequency         inoise_spectrum   onoise_spectrum  \n"
    for {set i 0} {$i <= 200} {incr i} {
        set frequency [expr {0.1*pow(10.0, $i/20.0)}]
        set output [expr {$pole > 0 ? 10.0*$density/sqrt(1.0 + pow($frequency/$pole, 2)) : $density}]
        append text [format " %.10e  %.10e  %.10e \n" $frequency $density $output]
    }
    write $name $text
}

proc figure {output name} {
    if {![regexp -line "^$name = (\\S+)\$" $output -> value]} {return nan}
    return $value
}

# flat density through the sinc^2 window: S/(2T), less the 0.1 Hz left out below the spectrum
set density 100e-9
spectrum flat.txt $density
set flat [noise_tpw::read_spectrum [file join $folder flat.txt] inoise_spectrum]
foreach window {0.5e-3 0.55e-3} {
    set expected [expr {$density**2*(1.0/(2.0*$window) - 0.1)}]
    check "flat density through a $window s window" [near [noise_tpw::window_power $flat $window] $expected 2e-3]
}
check "flat density over the band" [near [noise_tpw::band_power $flat] [expr {$density**2*(1e9 - 0.1)}] 1e-6]
check "density read between points" [near [noise_tpw::density_at $flat 1234.5] $density 1e-9]

# a 1/f density has a closed form too, up to the window's first null at 1/T
set flicker {}
foreach {frequency value} $flat {lappend flicker $frequency [expr {1e-6/sqrt($frequency)}]}
set low [noise_tpw::window_power [lrange $flicker 0 [expr {2*80 + 1}]] 1e-12]
check "1/f density over 0.1 Hz to 1 kHz" [near $low [expr {1e-12*log(1e4)}] 1e-6]

# one pole after a gain of 10: rms over the band is d sqrt(fp (atan(f2/fp) - atan(f1/fp)))
set pole 1e6
spectrum comparator.txt $density $pole
set input [noise_tpw::read_spectrum [file join $folder comparator.txt] inoise_spectrum]
set output [noise_tpw::read_spectrum [file join $folder comparator.txt] onoise_spectrum]
set stage [expr {$density*sqrt($pole*(atan(1e9/$pole) - atan(0.1/$pole)))}]
check "one-pole stage rms" [near [noise_tpw::stage_rms $input $output] $stage 2e-3]

# whole run on flat spectra and the one-pole comparator
foreach name {sensor offset charge discharge_loop discharge} {spectrum $name.txt $density}
write ctat.txt " frequency         onoise_spectrum  \n[join [lmap {frequency value} $flat {format " %.10e  %.10e " $frequency $value}] \n]\n"
write slope.txt "slope_mv_per_us = 0.5\n"
write devices_1khz.txt "inoise_total = 2e-9\ninoise_total_n.xconverters.x44.nr1 = 1e-9\ninoise_total_n.xconverters.x44.nr1_body thermal noise = 1e-9\n"
set status [catch {exec tclsh $tool $folder 2>@1} text]
check "runs on flat spectra" [expr {!$status}]
set charge_expected [expr {2*0.5e-3/0.3*1e6*$density*sqrt(1.0/1e-3 - 0.1)}]
set discharge_expected [expr {0.55e-3/0.3*1e6*$density*sqrt(1.0/1.1e-3 - 0.1)}]
check "sensor term" [near [figure $text sensor_tpw_us] $charge_expected 2e-3]
check "discharge term" [near [figure $text discharge_tpw_us] $discharge_expected 2e-3]
check "comparator counted twice in power" [near [figure $text comparator_tpw_us] [expr {sqrt(2.0)*$stage*1e3/0.5}] 2e-3]
check "density at 100 Hz in nV" [near [figure $text sensor_nv_100hz] 100 1e-3]
check "rhigh share" [near [figure $text sensor_rhigh_pct] 25 1e-9]
check "resolution at 178.7 us per pH" [near [expr {[figure $text tpw_noise_us]/[figure $text resolution_ph]}] 178.7 1e-3]
check "says it is an estimate from .noise" [regexp -line {^note: an estimate from ngspice \.noise} $text]

# garbled and incomplete inputs
set good [file join $folder sensor.txt]
file copy -force $good [file join $folder sensor.good]
write sensor.txt " frequency         inoise_spectrum   onoise_spectrum  \n 1.0e+00  nan  1.0e-07 \n 2.0e+00  1.0e-07  1.0e-07 \n"
check "garbled density fails" [catch {exec tclsh $tool $folder 2>@1}]
write sensor.txt " frequency         inoise_spectrum   onoise_spectrum  \n 2.0e+00  1.0e-07  1.0e-07 \n 1.0e+00  1.0e-07  1.0e-07 \n"
check "falling frequency fails" [catch {exec tclsh $tool $folder 2>@1}]
write sensor.txt " frequency         inoise_spectrum   onoise_spectrum  \n 1.0e+00  1.0e-07 \n"
check "short row fails" [catch {exec tclsh $tool $folder 2>@1}]
file copy -force [file join $folder sensor.good] $good
write devices_1khz.txt "inoise_total = 2e-9\ninoise_total_n.xconverters.x1.nsg13_hv_nmos_idid = 1e-9\n"
check "no rhigh noise fails" [catch {exec tclsh $tool $folder 2>@1}]
write devices_1khz.txt "inoise_total = 2e-9\ninoise_total_n.xconverters.x44.nr1 = 1e-9\n"
file delete [file join $folder slope.txt]
check "missing slope fails" [catch {exec tclsh $tool $folder 2>@1}]

exit [expr {$failed > 0}]
