level shifters, up and down

.include sg13g2_stdcell.spice
.options method=gear reltol=1e-4

* supplies
vdda vdda_s 0 {vdd}
rvdda vdda_s vdda 1
vddl vddl_s 0 {vdd_logic}
rvddl vddl_s vddl 1

* logic input
vin in_s 0 pwl(0 0 1u 0 1.01u {vdd_logic} 3u {vdd_logic} 3.01u 0)
rin in_s in_r 1k
xbuf in in_r vddl 0 sg13g2_buf_1

* up, then down
xup vddl 0 vdda 0 in out outb pamtri_level_up
xcout out 0 cap_cmim w=5.6u l=5.6u
xcoutb outb 0 cap_cmim w=5.6u l=5.6u
xdown vddl 0 out qout pamtri_level_down
xload qload qout vddl 0 sg13g2_buf_1

.save v(in) v(out) v(outb) v(qout) v(vdda_s) v(vddl_s) i(vdda) i(vddl) v(xup.xb)
.save @n.xup.xdn1.nsg13_hv_nmos[ids] @n.xup.xup1.nsg13_hv_pmos[ids]

.control
tran 2n 5u
meas tran analog find v(vdda_s) at=0
meas tran logic find v(vddl_s) at=0
let half = analog/2
let logic_half = logic/2
meas tran t_in_rise when v(in)=logic_half rise=1
meas tran t_in_fall when v(in)=logic_half fall=1
meas tran t_out_rise when v(out)=half rise=1
meas tran t_out_fall when v(out)=half fall=1
meas tran t_outb_rise when v(outb)=half rise=1
meas tran t_outb_fall when v(outb)=half fall=1
meas tran t_q_rise when v(qout)=logic_half rise=1
meas tran t_q_fall when v(qout)=logic_half fall=1
meas tran out_high find v(out) at=2.9u
meas tran out_low find v(out) at=4.9u
meas tran outb_high find v(outb) at=4.9u
meas tran outb_low find v(outb) at=2.9u
meas tran q_high find v(qout) at=2.9u
meas tran q_low find v(qout) at=4.9u
meas tran t_switch when v(xup.xb)=$&half fall=1
meas tran i_pull find @n.xup.xdn1.nsg13_hv_nmos[ids] at=$&t_switch
meas tran i_load find @n.xup.xup1.nsg13_hv_pmos[ids] at=$&t_switch
meas tran idda_high avg i(vdda) from=2u to=2.9u
meas tran idda_low avg i(vdda) from=4u to=4.9u
meas tran iddl_high avg i(vddl) from=2u to=2.9u
meas tran iddl_low avg i(vddl) from=4u to=4.9u

let up_rise_ns = 1e9*(t_out_rise - t_in_rise)
let up_fall_ns = 1e9*(t_out_fall - t_in_fall)
let upb_fall_ns = 1e9*(t_outb_fall - t_in_rise)
let upb_rise_ns = 1e9*(t_outb_rise - t_in_fall)
let down_rise_ns = 1e9*(t_q_rise - t_in_rise)
let down_fall_ns = 1e9*(t_q_fall - t_in_fall)
let high_ok = (out_high gt 0.9*analog) and (outb_high gt 0.9*analog) and (q_high gt 0.9*logic)
let low_ok = (out_low lt 0.1*analog) and (outb_low lt 0.1*analog) and (q_low lt 0.1*logic)
let ok = high_ok and low_ok
let current_ratio = abs(i_pull/i_load)
let idda_idle_na = 1e9*max(abs(idda_high), abs(idda_low))
let iddl_idle_na = 1e9*max(abs(iddl_high), abs(iddl_low))
echo "up_rise_ns = $&up_rise_ns"
echo "up_fall_ns = $&up_fall_ns"
echo "upb_rise_ns = $&upb_rise_ns"
echo "upb_fall_ns = $&upb_fall_ns"
echo "chain_rise_ns = $&down_rise_ns"
echo "chain_fall_ns = $&down_fall_ns"
echo "current_ratio = $&current_ratio"
echo "ok = $&ok"
echo "idda_idle_na = $&idda_idle_na"
echo "iddl_idle_na = $&iddl_idle_na"
.endc
.end
