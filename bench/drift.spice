Pamtri compensated drift with the ISFET model at pH 6.6, 10 to 50 C
.include bench/pulse.spice
.include bench/sources.spice
.include bench/sensor.spice

vdda_src vdda_in 0 pwl(0 0 {up} 0 {up + ramp} {vdd})

.control
set stop_time = 4.04m
.include bench/pulse_run.spice
.endc
.end
