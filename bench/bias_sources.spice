Pamtri Tpw shift at mid-scale for 1 % more ICTAT and 1 % more IBIAS
.include bench/pulse.spice
.include bench/sensor.spice

* Each step lands in the gap before its frame (4.1 and 6.1 ms) and holds for that frame,
* so the frame at 2.1 ms is the reference. ICTAT is back at its value before IBIAS steps.
.param step=1.01
vdda_src vdda_in 0 pwl(0 0 {up} 0 {up + ramp} {vdd})
vddl_src vddl_in 0 pwl(0 0 {up} 0 {up + ramp} {vdd_logic})
vreset_src reset_in 0 pwl(0 0 {up + 0.4*ramp} 0 {up + 0.4*ramp + 10n} {vdd_logic} 40u {vdd_logic} 40.01u 0)
vdsg_src vdsg_in 0 pwl(0 0 {up} 0 {up + ramp} {vdsg})
vr_src vr_in 0 pwl(0 0 {up} 0 {up + ramp} {vr})
ibias_src vdda ibias pwl(0 0 {up} 0 {up + ramp} {ibias} 6.05m {ibias} {6.05m + 1u} {step*ibias})
ictat_src vdda ictat pwl(0 0 {up} 0 {up + ramp} {ictat} 4.05m {ictat} {4.05m + 1u} {step*ictat}
+ 6.05m {step*ictat} {6.05m + 1u} {ictat})

.control
set stop_time = 8.06m
.include bench/pulse_run.spice
.endc
.end
