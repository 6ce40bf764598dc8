up-shifter held low over supply ramps

.include sg13g2_stdcell.spice
.options method=gear reltol=1e-4 rshunt=1e13

* VDDA first, then VDDL as in the startup bench, then both down together
.param up=5u ramp=10u down=60u
vdda vdda_s 0 pwl(0 0 {up} 0 {up + ramp} {vdd} {down} {vdd} {down + ramp} 0)
rvdda vdda_s vdda 1
vddl vddl_s 0 pwl(0 0 {up + 2*ramp} 0 {up + 3*ramp} {vdd_logic} {down} {vdd_logic} {down + ramp} 0)
rvddl vddl_s vddl 1

* one input asked high from the start, one low
xbuf_high in_high vddl vddl 0 sg13g2_buf_1
xbuf_low in_low 0 vddl 0 sg13g2_buf_1
xhigh vddl 0 vdda 0 in_high out_high outb_high pamtri_level_up
xlow vddl 0 vdda 0 in_low out_low outb_low pamtri_level_up
xc1 out_high 0 cap_cmim w=5.6u l=5.6u
xc2 outb_high 0 cap_cmim w=5.6u l=5.6u
xc3 out_low 0 cap_cmim w=5.6u l=5.6u
xc4 outb_low 0 cap_cmim w=5.6u l=5.6u

.save v(vdda) v(vddl) v(out_high) v(outb_high) v(out_low) v(outb_low)

.control
tran 10n 75u
meas tran analog find v(vdda) at=50u
let half = analog/2
meas tran t_present when v(vdda)=1.0 rise=1
meas tran t_defined when v(vddl)=0.6 rise=1
meas tran t_release when v(out_high)=half rise=1
meas tran vddl_release find v(vddl) at=t_release
meas tran held_high max v(out_high) from=t_present to=t_defined
meas tran held_low max v(out_low) from=t_present to=50u
meas tran outb_lowest min v(outb_low) from=16u to=50u
let held_v = max(held_high, held_low)
echo "release_v = $&vddl_release"
echo "held_v = $&held_v"
echo "outb_held_v = $&outb_lowest"
.endc
.end
