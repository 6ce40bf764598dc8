Pamtri analog supply current over a conversion frame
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

* the bench currents IBIAS and ICTAT come from VDDA too and are counted
.control
save i(vdda_src) v(cmp)
tran 1u 4.12m 0 1u
meas tran vdda_current avg i(vdda_src) from=2.1m to=4.1m
let idd_ua = -vdda_current * 1e6
print idd_ua
.endc
.end
