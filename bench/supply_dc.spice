Pamtri pulse change at mid-scale from 3.0 to 3.6 V on the analog supply
.include bench/defaults.spice
.include bench/tap.spice
.include bench/isfet.spice
.include spice/pamtri_top.spice
.include bench/harness.spice
.include bench/sources.spice

* sensor
xisfet vre vsen isfet ph={ph}
rre vre_in vre 1k

* two frames at 3.0 V, then two at 3.6 V; the step falls in the gap before 4.1 ms
vdda_src vdda_in 0 pwl(0 0 {up} 0 {up + ramp} 3.0 4.05m 3.0 4.06m 3.6)
vddl_src vddl_in 0 pwl(0 0 {up} 0 {up + ramp} {vdd_logic})
vre_src vre_in 0 pwl(0 0 {up} 0 {up + ramp} {vre_mid})
vreset_src reset_in 0 pwl(0 0 {up} 0 {up + ramp} {vdd_logic} 40u {vdd_logic} 40.01u 0)

.control
save v(xtop.dis) v(cmp) v(valid)
tran 1u 8.04m 0 1u
let ms2 = v(xtop.dis)
let cmp = v(cmp)
let valid = v(valid)
set wr_singlescale
set wr_vecnames
wrdata wave.txt ms2 cmp valid
.endc
.end
