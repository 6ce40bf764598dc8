Pamtri pulse shift under a 100 mVpp square ripple on the analog supply
.include bench/defaults.spice
.include bench/tap.spice
.include bench/isfet.spice
.include spice/pamtri_top.spice
.include bench/harness.spice
.include bench/sources.spice

* sensor
xisfet vre vsen isfet ph={ph}
rre vre_in vre 1k

* The ripple period is 2 ms less 5.5 us over 200, so its phase moves by 5.5 us
* from frame to frame and ten rippled frames cover the period in steps of about
* 1 us. It starts in the gap before the frame at 4.1 ms.
.param ripple_start=4.05m ripple_period={(2m - 5.5u)/200}
vdda_src vdda_ripple 0 pwl(0 0 {up} 0 {up + ramp} {vdd})
vripple_step vdda_square vdda_ripple pwl(0 0 {ripple_start} 0 {ripple_start + 10n} -0.05)
vripple vdda_in vdda_square pulse(0 0.1 {ripple_start} 10n 10n {ripple_period/2 - 10n} {ripple_period})
vddl_src vddl_in 0 pwl(0 0 {up} 0 {up + ramp} {vdd_logic})
vre_src vre_in 0 pwl(0 0 {up} 0 {up + ramp} {vre_mid})
vreset_src reset_in 0 pwl(0 0 {up} 0 {up + ramp} {vdd_logic} 40u {vdd_logic} 40.01u 0)

.control
save v(xtop.dis) v(cmp) v(qout) v(valid)
tran 1u 24.04m 0 1u
let ms2 = v(xtop.dis)
let cmp = v(cmp)
let qout = v(qout)
let valid = v(valid)
set wr_singlescale
set wr_vecnames
wrdata wave.txt ms2 cmp qout valid
.endc
.end
