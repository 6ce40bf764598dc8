Pamtri start-up from zero in both supply orders, reset mid-frame and overrange
.include bench/defaults.spice
.include bench/tap.spice
.include bench/isfet.spice
.include spice/pamtri_top.spice
.include bench/harness.spice

* sensor
xisfet vre vsen isfet ph={ph}
rre vre_in vre 1k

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

* overrange input for the frame at 9.1 ms
vre_src vre_in 0 pwl(0 0 {up1} 0 {up1 + ramp} {vre_mid} 9.05m {vre_mid}
+ 9.051m {vre_mid + 0.5} 9.65m {vre_mid + 0.5} 9.651m {vre_mid} {down} {vre_mid} {down + ramp} 0
+ {up2 + 2*ramp} 0 {up2 + 3*ramp} {vre_mid})

* reset with each power-up and once mid-frame at 4.4 ms
vreset_src reset_in 0 pwl(0 0 {up1 + 2*ramp} 0 {up1 + 3*ramp} {vdd_logic} 60u {vdd_logic} 60.01u 0
+ 4.4m 0 4.40001m {vdd_logic} 4.41m {vdd_logic} 4.41001m 0
+ {up2} 0 {up2 + ramp} {vdd_logic} {up2 + 60u} {vdd_logic} {up2 + 60.01u} 0)

.control
save v(xtop.chg) v(xtop.dis) v(cmp) v(qout) v(vsen) v(vos) v(vdsg) v(vssa) v(valid)
tran 1u 20.04m 0 1u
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
.endc
.end
