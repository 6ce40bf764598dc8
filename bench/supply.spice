Pamtri analog supply current over a conversion frame
.include bench/pulse.spice
.include bench/sources.spice
.include bench/sensor.spice

vdda_src vdda_in 0 pwl(0 0 {up} 0 {up + ramp} {vdd})

* the bench currents IBIAS and ICTAT come from VDDA too and are counted
.control
set stop_time = 4.12m
save i(vdda_src)
.include bench/pulse_run.spice
meas tran vdda_current avg i(vdda_src) from=2.1m to=4.1m
let idd_ua = -vdda_current * 1e6
print idd_ua
.endc
.end
