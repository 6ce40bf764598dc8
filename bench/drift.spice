Pamtri compensated drift with the ISFET model at pH 6.6, 10 to 50 C
.include bench/defaults.spice
.include bench/tap.spice
.include bench/isfet.spice
.include spice/pamtri_top.spice
.include bench/harness.spice
.include bench/sources.spice

* sensor
xisfet vre vsen isfet ph={ph}
rre vre_in vre 1k

vdda_src vdda_in 0 pwl(0 0 {up} 0 {up + ramp} {vdd})
vddl_src vddl_in 0 pwl(0 0 {up} 0 {up + ramp} {vdd_logic})
vre_src vre_in 0 pwl(0 0 {up} 0 {up + ramp} {vre_mid})
vreset_src reset_in 0 pwl(0 0 {up} 0 {up + ramp} {vdd_logic} 40u {vdd_logic} 40.01u 0)

.control
save v(xtop.chg) v(xtop.dis) v(cmp) v(vsen) v(vos) v(vdsg) v(vssa) v(valid)
tran 1u 4.04m 0 1u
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
