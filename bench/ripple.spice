Pamtri pulse shift under a 100 mVpp square ripple on the analog supply
.include bench/pulse.spice
.include bench/sources.spice
.include bench/sensor.spice

* The ripple period is 2 ms less 2.5 us over 200, so its phase moves by a quarter period
* from frame to frame and four rippled frames put the trip on both levels and near both
* edges. More frames only refine the phase. The ripple starts in the gap before the frame
* at 4.1 ms.
.param ripple_start=4.05m ripple_period={(2m - 2.5u)/200}
vdda_src vdda_ripple 0 pwl(0 0 {up} 0 {up + ramp} {vdd})
vripple_step vdda_square vdda_ripple pwl(0 0 {ripple_start} 0 {ripple_start + 10n} -0.05)
vripple vdda_in vdda_square pulse(0 0.1 {ripple_start} 10n 10n {ripple_period/2 - 10n} {ripple_period})

.control
set stop_time = 12.04m
.include bench/pulse_run.spice
.endc
.end
