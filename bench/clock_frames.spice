.include bench/pulse.spice
.include bench/sources.spice
.include bench/sensor.spice
.param shared_return=1

vdda_src vdda_in 0 pwl(0 0 {up} 0 {up + ramp} {vdd})

.control
* the run ends between clock edges, because at a chain edge on the stop time the last
* step fell to zero
set stop_time = 4.041m
save v(ground_return)
.include bench/pulse_run.spice
meas tran return_pp pp v(ground_return) from=2.1m to=4.1m
let return_mv = return_pp * 1e3
echo "return_mv = $&return_mv"
.endc
.end
