multiple-input converter, tail steering across both ms2 edges

.include sg13g2_stdcell.spice
.include bench/tap.spice
.options method=gear reltol=1e-4

* supplies
vdda vdda_s 0 {vdd}
rvdda vdda_s vdda 1
vddl vddl_s 0 {vdd_logic}
rvddl vddl_s vddl 1

* bench currents and voltages
ibias vdda ibias dc 1u
ictat vdda ictat dc 1u
vdsg vdsg_s 0 dc 0.3
rdsg vdsg_s vdsg 1k
vsen vsen_s 0 dc 0.95
rsen vsen_s vsen 1k

* tap pins from the held code
vtap0 tap0 0 {vdd*(tap_code - 2*floor(tap_code/2))}
vtap1 tap1 0 {vdd*(floor(tap_code/2) - 2*floor(tap_code/4))}
vtap2 tap2 0 {vdd*floor(tap_code/4)}

* ms2 from a stdcell driver on vddl, shifted up as in the top level
vms2 ms2_s 0 pwl(0 0 20u 0 20.001u {vdd_logic} 60u {vdd_logic} 60.001u 0)
rms2 ms2_s ms2_r 1k
xdriver ms2 ms2_r vddl 0 sg13g2_buf_1
xup vddl 0 vdda 0 ms2 dis disb pamtri_level_up

* blocks
xbias vdda 0 ibias bsen bdual bcdm pamtri_bias
xctat vdda 0 ictat tap0 tap1 tap2 vos pamtri_ctat
xconverters vdda 0 vsen vos vdsg dis disb isen ifol bsen bdual srcsen srcsen src src pamtri_converters
vmmul imul ifol 0

* wire loads between blocks
xwireimul imul 0 cparasitic c=30f
xwirevos vos 0 cparasitic c=20f
xwiredis dis 0 cparasitic c=40f
xwiredisb disb 0 cparasitic c=40f
xwirebdual bdual 0 cparasitic c=30f

* sensor current into a diode, as the charge-discharge module takes it
xdsen isen isen vdda vdda sg13_hv_pmos w=30u l=10u

* charge-discharge module as seen from imul: diode and its two copies
xd1 imul imul vdda vdda sg13_hv_pmos w=30u l=10u
xcopysen copysen imul vdda vdda sg13_hv_pmos w=30u l=10u
xsinksen copysen copysen 0 0 sg13_hv_nmos w=10u l=4u
xcopydsg copydsg imul vdda vdda sg13_hv_pmos w=30u l=10u
xsinkdsg copydsg copydsg 0 0 sg13_hv_nmos w=10u l=4u

* charge-discharge module as seen from dis and disb: its latch and gate inputs
xcdmdisbn1 cdmreset disb 0 0 sg13_hv_nmos w=0.5u l=0.6u
xcdmdisbp1 cdmreset disb vdda vdda sg13_hv_pmos w=1u l=0.5u
xcdmdisbn2 cdmarmedb disb 0 0 sg13_hv_nmos w=0.5u l=0.6u
xcdmdisbp2 cdmarmedb disb vdda vdda sg13_hv_pmos w=1u l=0.5u
xcdmdisn cdmgate dis 0 0 sg13_hv_nmos w=1u l=0.6u
xcdmdisp cdmgate dis vdda vdda sg13_hv_pmos w=0.5u l=0.5u

.save v(dis) v(disb) v(xconverters.mul_tail) v(vos) v(src) i(vmmul) v(vdda_s)

.control
tran 2n 100u 0 20n
meas tran supply find v(vdda_s) at=0
let half = supply/2

* overlap of dis and disb at each edge
meas tran dis_up when v(dis)=$&half rise=1
meas tran disb_down when v(disb)=$&half fall=1
meas tran disb_up when v(disb)=$&half rise=1
meas tran dis_down when v(dis)=$&half fall=1
let overlap_rise_ns = 1e9*(disb_down - dis_up)
let overlap_fall_ns = 1e9*(dis_down - disb_up)
echo "overlap_rise_ns = $&overlap_rise_ns"
echo "overlap_fall_ns = $&overlap_fall_ns"

* tail node around each edge
let rise = dis_up
let fall = disb_up
let before_rise = rise - 1u
let after_rise = rise + 5u
let before_fall = fall - 1u
let after_fall = fall + 5u
meas tran tail_os find v(xconverters.mul_tail) at=$&before_rise
meas tran tail_rise_max max v(xconverters.mul_tail) from=$&before_rise to=$&after_rise
meas tran tail_dsg find v(xconverters.mul_tail) at=$&before_fall
meas tran tail_fall_max max v(xconverters.mul_tail) from=$&before_fall to=$&after_fall
meas tran tail_os_end find v(xconverters.mul_tail) at=99.9u
let tail_os_v = tail_os
let tail_dsg_v = tail_dsg
let tail_rise_excursion_v = tail_rise_max - max(tail_os, tail_dsg)
let tail_fall_excursion_v = tail_fall_max - max(tail_dsg, tail_os_end)
echo "tail_os_v = $&tail_os_v"
echo "tail_dsg_v = $&tail_dsg_v"
echo "tail_rise_excursion_v = $&tail_rise_excursion_v"
echo "tail_fall_excursion_v = $&tail_fall_excursion_v"

* imul into discharge: settled values, overshoot beyond them, settling to 0.1 mv at the input
let end_rise = fall - 0.1u
let end_fall = 99.9u
meas tran ios find i(vmmul) at=$&before_rise
meas tran idsg find i(vmmul) at=$&end_rise
meas tran ios_end find i(vmmul) at=$&end_fall
meas tran imin_rise min i(vmmul) from=$&rise to=$&end_rise
meas tran imax_rise max i(vmmul) from=$&rise to=$&end_rise
meas tran imin_fall min i(vmmul) from=$&fall to=$&end_fall
meas tran imax_fall max i(vmmul) from=$&fall to=$&end_fall
let ios_ua = 1e6*ios
let idsg_ua = 1e6*idsg
let imul_rise_over_na = 1e9*max(imax_rise - ios, idsg - imin_rise)
let imul_fall_over_na = 1e9*max(imax_fall - ios_end, idsg - imin_fall)
echo "imul_os_ua = $&ios_ua"
echo "imul_dsg_ua = $&idsg_ua"
let imul_rise_peak_ua = 1e6*imax_rise
let imul_fall_peak_ua = 1e6*imax_fall
echo "imul_rise_overshoot_na = $&imul_rise_over_na"
echo "imul_fall_overshoot_na = $&imul_fall_over_na"
echo "imul_rise_peak_ua = $&imul_rise_peak_ua"
echo "imul_fall_peak_ua = $&imul_fall_peak_ua"

let band = 1e-4/150e3
let rise_error = abs(i(vmmul) - idsg)
let fall_error = abs(i(vmmul) - ios_end)
meas tran t_rise_settled when rise_error=$&band cross=last from=$&rise to=$&end_rise
meas tran t_fall_settled when fall_error=$&band cross=last from=$&fall to=$&end_fall
let settle_rise_us = 1e6*(t_rise_settled - rise)
let settle_fall_us = 1e6*(t_fall_settled - fall)
echo "imul_rise_settle_us = $&settle_rise_us"
echo "imul_fall_settle_us = $&settle_fall_us"

* offset input kicked by the pair gates, settled back to 0.1 mv
meas tran vos_end find v(vos) at=$&end_fall
meas tran vos_rise_min min v(vos) from=$&rise to=$&end_rise
meas tran vos_fall_min min v(vos) from=$&fall to=$&end_fall
let vos_error = abs(v(vos) - vos_end)
meas tran t_vos_settled when vos_error=1e-4 cross=last from=$&fall to=$&end_fall
let vos_rise_kick_mv = 1e3*(vos_end - vos_rise_min)
let vos_fall_kick_mv = 1e3*(vos_end - vos_fall_min)
let vos_fall_settle_us = 1e6*(t_vos_settled - fall)
echo "vos_rise_kick_mv = $&vos_rise_kick_mv"
echo "vos_fall_kick_mv = $&vos_fall_kick_mv"
echo "vos_fall_settle_us = $&vos_fall_settle_us"

* discharge charge lost or gained in the step, as time at the settled discharge current
meas tran qstep integ i(vmmul) from=$&rise to=$&end_rise
let step_us = 1e6*(qstep/idsg - (end_rise - rise))
echo "dsg_step_us = $&step_us"
.endc
.end
