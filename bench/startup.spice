Pamtri start-up from zero in both supply orders, reset mid-frame and overrange
.include bench/pulse.spice

* VDDA first at power-up, then a power cycle at 15.05 ms with VDDL first
.param up1=5u down=15.05m up2=15.2m ramp=10u

* supplies and bench sources ramp from zero
vdda_src vdda_in 0 pwl(0 0 {up1} 0 {up1 + ramp} {vdd} {down} {vdd} {down + ramp} 0
+ {up2 + 2*ramp} 0 {up2 + 3*ramp} {vdd})
vddl_src vddl_in 0 pwl(0 0 {up1 + 2*ramp} 0 {up1 + 3*ramp} {vdd_logic} {down} {vdd_logic}
+ {down + ramp} 0 {up2} 0 {up2 + ramp} {vdd_logic})
vdsg_src vdsg_in 0 pwl(0 0 {up1} 0 {up1 + ramp} {vdsg} {down} {vdsg} {down + ramp} 0
+ {up2 + 2*ramp} 0 {up2 + 3*ramp} {vdsg})
vr_src vr_in 0 pwl(0 0 {up1} 0 {up1 + ramp} {vr} {down} {vr} {down + ramp} 0
+ {up2 + 2*ramp} 0 {up2 + 3*ramp} {vr})
ibias_src vdda ibias pwl(0 0 {up1} 0 {up1 + ramp} {ibias} {down} {ibias} {down + ramp} 0
+ {up2 + 2*ramp} 0 {up2 + 3*ramp} {ibias})
ictat_src vdda ictat pwl(0 0 {up1} 0 {up1 + ramp} {ictat} {down} {ictat} {down + ramp} 0
+ {up2 + 2*ramp} 0 {up2 + 3*ramp} {ictat})

* sensor, with an overrange input for the frame at 9.1 ms; the trim found at 60 us
* follows the power cycle
xisfet vre vsen isfet ph={ph}
rre vre_in vre 1k
vre_src vre_base 0 pwl(0 0 {up1} 0 {up1 + ramp} {vre_mid} 9.05m {vre_mid}
+ 9.051m {vre_mid + 0.5} 9.65m {vre_mid + 0.5} 9.651m {vre_mid} {down} {vre_mid} {down + ramp} 0
+ {up2 + 2*ramp} 0 {up2 + 3*ramp} {vre_mid})
etrim vre_in vre_base trim_profile 0 0
vtrim_profile trim_profile 0 pwl(0 0 62u 0 72u 1 {down} 1 {down + ramp} 0
+ {up2 + 2*ramp} 0 {up2 + 3*ramp} 1)

* reset with each power-up and once mid-frame at 4.4 ms
vreset_src reset_in 0 pwl(0 0 {up1 + 2*ramp} 0 {up1 + 3*ramp} {vdd_logic} 60u {vdd_logic} 60.01u 0
+ 4.4m 0 4.40001m {vdd_logic} 4.41m {vdd_logic} 4.41001m 0
+ {up2} 0 {up2 + ramp} {vdd_logic} {up2 + 60u} {vdd_logic} {up2 + 60.01u} 0)

.control
set stop_time = 20.04m
set supply_columns
.include bench/pulse_run.spice
.endc
.end
