Pamtri pulse change at mid-scale from 3.0 to 3.6 V on the analog supply
.include bench/pulse.spice
.include bench/sources.spice
.include bench/sensor.spice

* two frames at 3.0 V, then two at 3.6 V; the step falls in the gap before 4.1 ms
vdda_src vdda_in 0 pwl(0 0 {up} 0 {up + ramp} 3.0 4.05m 3.0 4.06m 3.6)

.control
set stop_time = 8.04m
.include bench/pulse_run.spice
.endc
.end
