Pamtri whole circuit at five inputs from 30 to 300 mV above the measured offset voltage, for the model
.include bench/pulse.spice
.include bench/sources.spice

vdda_src vdda_in 0 pwl(0 0 {up} 0 {up + ramp} {vdd})

* VSEN is a plain source through 1 kohm: a base near VOS, the trim found at 60 us by
* bench/pulse_run.spice, and one input a frame after the discarded mid-scale frame
vsen_src vsen_base 0 pwl(0 0 {up} 0 {up + ramp} 0.8)
etrim vsen_trimmed vsen_base trim_profile 0 0
vtrim_profile trim_profile 0 pwl(0 0 62u 0 72u 1)
vstep vsen_in vsen_trimmed pwl(0 0.165 2.05m 0.165 2.051m 0.030 4.05m 0.030 4.051m 0.0975
+ 6.05m 0.0975 6.051m 0.165 8.05m 0.165 8.051m 0.2325 10.05m 0.2325 10.051m 0.300)
rsen vsen_in vsen 1k

.control
set stop_time = 12.04m
.include bench/pulse_run.spice
.endc
.end
