Pamtri pulse shift under a 100 mVpp square ripple, phase in steps of about 1 us
.include bench/pulse.spice
.include bench/sources.spice
.include bench/sensor.spice

* The ripple period is 2 ms less 1 us over 200, so the phase moves by 1 us from frame to
* frame and ten rippled frames step once through a whole ripple period. The ripple starts
* in the gap before the frame at 4.1 ms, as in bench/ripple.spice.
.param ripple_start=4.05m ripple_period={(2m - 1u)/200}
vdda_src vdda_ripple 0 pwl(0 0 {up} 0 {up + ramp} {vdd})
vripple_step vdda_square vdda_ripple pwl(0 0 {ripple_start} 0 {ripple_start + 10n} -0.05)
vripple vdda_in vdda_square pulse(0 0.1 {ripple_start} 10n 10n {ripple_period/2 - 10n} {ripple_period})

.control
set stop_time = 24.04m
.include bench/pulse_run.spice
.endc
.end
