level shifters at sf, 0 c, 1.08 v logic, 3.6 v analog

.lib cornerMOShv.lib mos_sf
.lib cornerMOSlv.lib mos_sf
.lib cornerCAP.lib cap_typ
.include sg13g2_stdcell.spice
.include ../spice/pamtri_level_up.spice
.include ../spice/pamtri_level_down.spice
.temp 0
.options method=gear reltol=1e-4

* supplies
vdda vdda_s 0 3.6
rvdda vdda_s vdda 1
vddl vddl_s 0 1.08
rvddl vddl_s vddl 1

* logic input
vin in_s 0 pwl(0 0 1u 0 1.01u 1.08 3u 1.08 3.01u 0)
rin in_s in_r 1k
xbuf in in_r vddl 0 sg13g2_buf_1

* up, then down
xup vddl 0 vdda 0 in out outb pamtri_level_up
xcout out 0 cap_cmim w=5.6u l=5.6u
xcoutb outb 0 cap_cmim w=5.6u l=5.6u
xdown vddl 0 out qout pamtri_level_down
xload qload qout vddl 0 sg13g2_buf_1

.save v(in) v(out) v(outb) v(qout) v(xup.xb) v(xup.x)
.save @n.xup.xdn1.nsg13_hv_nmos[ids] @n.xup.xup1.nsg13_hv_pmos[ids]

.control
tran 2n 5u
meas tran t_in_rise when v(in)=0.54 rise=1
meas tran t_in_fall when v(in)=0.54 fall=1
meas tran t_out_rise when v(out)=1.8 rise=1
meas tran t_out_fall when v(out)=1.8 fall=1
meas tran t_outb_fall when v(outb)=1.8 fall=1
meas tran t_q_rise when v(qout)=0.54 rise=1
meas tran t_q_fall when v(qout)=0.54 fall=1
meas tran t_switch when v(xup.xb)=1.8 fall=1
meas tran i_pull find @n.xup.xdn1.nsg13_hv_nmos[ids] at=t_switch
meas tran i_load find @n.xup.xup1.nsg13_hv_pmos[ids] at=t_switch
meas tran out_high find v(out) at=2.9u
meas tran out_low find v(out) at=4.9u
meas tran outb_high find v(outb) at=4.9u
meas tran outb_low find v(outb) at=2.9u
meas tran q_high find v(qout) at=2.9u
meas tran q_low find v(qout) at=4.9u
let high_ok = (out_high gt 3.24) and (outb_high gt 3.24) and (q_high gt 0.97)
let low_ok = (out_low lt 0.36) and (outb_low lt 0.36) and (q_low lt 0.11)
let ok = high_ok and low_ok
let up_rise_ns = 1e9*(t_out_rise - t_in_rise)
let up_fall_ns = 1e9*(t_out_fall - t_in_fall)
let down_rise_ns = 1e9*(t_q_rise - t_out_rise)
let down_fall_ns = 1e9*(t_q_fall - t_out_fall)
let ratio = abs(i_pull/i_load)
let pull_ua = 1e6*abs(i_pull)
let load_ua = 1e6*abs(i_load)
echo "up_rise_ns = $&up_rise_ns"
echo "up_fall_ns = $&up_fall_ns"
echo "down_rise_ns = $&down_rise_ns"
echo "down_fall_ns = $&down_fall_ns"
echo "pull_down_ua = $&pull_ua"
echo "load_pmos_ua = $&load_ua"
echo "current_ratio = $&ratio"
echo "ok = $&ok"
.endc
.end
