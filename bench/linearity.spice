Pamtri pulse-width linearity over 30 to 300 mV above the measured offset voltage
.include bench/defaults.spice
.include bench/tap.spice
.include spice/pamtri_top.spice
.include bench/harness.spice
.include bench/sources.spice

vdda_src vdda_in 0 pwl(0 0 {up} 0 {up + ramp} {vdd})
vddl_src vddl_in 0 pwl(0 0 {up} 0 {up + ramp} {vdd_logic})
vreset_src reset_in 0 pwl(0 0 {up} 0 {up + ramp} {vdd_logic} 40u {vdd_logic} 40.01u 0)

* the input rides on a filtered copy of VOS, so it stays 30 to 300 mV above this corner's
* offset voltage; 100 us keeps most switching kickback out and settles before the first frame
evos_copy vos_copy 0 vos vssa 1
rvos_filter vos_copy vos_filtered 1meg
cvos_filter vos_filtered 0 100p
evsen vsen_base 0 vos_filtered 0 1
vstep vsen_stepped vsen_base pwl(0 0.165 2.05m 0.165 2.051m 0.030 4.05m 0.030 4.051m 0.300
+ 6.05m 0.300 6.051m 0.075 8.05m 0.075 8.051m 0.255 10.05m 0.255 10.051m 0.120
+ 12.05m 0.120 12.051m 0.210 14.05m 0.210 14.051m 0.165)
rsen vsen_stepped vsen 1k

.control
save v(xtop.chg) v(xtop.dis) v(cmp) v(vsen) v(vos) v(vdsg) v(vssa) v(valid)
tran 1u 16.04m 0 1u
let ms1 = v(xtop.chg)
let ms2 = v(xtop.dis)
let cmp = v(cmp)
let vsen = v(vsen) - v(vssa)
let vos = v(vos) - v(vssa)
let vdsg = v(vdsg) - v(vssa)
let valid = v(valid)
set wr_singlescale
set wr_vecnames
wrdata wave.txt ms1 ms2 cmp vsen vos vdsg valid
.endc
.end
