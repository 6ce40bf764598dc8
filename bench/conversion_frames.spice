.include bench/defaults.spice
.include bench/tap.spice
.include bench/isfet.spice
.include spice/pamtri_top.spice
.include bench/harness.spice

* sensor
xisfet vre vsen isfet ph={ph}
rre vre_in vre 1k
.include bench/sources.spice

vdda_src vdda_in 0 pwl(0 0 {up} 0 {up + ramp} {vdd})
vddl_src vddl_in 0 pwl(0 0 {up} 0 {up + ramp} {vdd_logic})
vre_src vre_in 0 pwl(0 0 {up} 0 {up + ramp} {vre_mid})
vreset_src reset_in 0 pwl(0 0 {up} 0 {up + ramp} {vdd_logic} 40u {vdd_logic} 40.01u 0)

.control
save v(xtop.chg) v(xtop.dis) v(cmp) v(qout) v(vsen) v(vos) v(vdsg) v(vssa) v(valid) v(xtop.cp) i(vdda_src)
tran 1u 6.06m 0 1u
let ms1 = v(xtop.chg)
let ms2 = v(xtop.dis)
let cmp = v(cmp)
let qout = v(qout)
let vsen = v(vsen) - v(vssa)
let vos = v(vos) - v(vssa)
let vdsg = v(vdsg) - v(vssa)
let valid = v(valid)
set wr_singlescale
set wr_vecnames
wrdata wave.txt ms1 ms2 cmp qout vsen vos vdsg valid
meas tran idd_avg avg i(vdda_src) from=2.1m to=4.1m
let idd_ua = -idd_avg * 1e6
echo "idd_ua = $&idd_ua"
.endc
.end
