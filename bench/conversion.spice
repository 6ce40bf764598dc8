Pamtri conversion at mid-scale, whole circuit
.include bench/pulse.spice
.include bench/sources.spice
.include bench/sensor.spice

vdda_src vdda_in 0 pwl(0 0 {up} 0 {up + ramp} {vdd})

.control
set stop_time = 6.06m
save i(vdda_src)
.include bench/pulse_run.spice
meas tran idd_avg avg i(vdda_src) from=2.1m to=4.1m
let idd_ua = -idd_avg * 1e6
echo "idd_ua = $&idd_ua"
.endc
.end
