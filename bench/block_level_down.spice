down-shifter delay from a VDDA edge into a stdcell input

.include sg13g2_stdcell.spice

* supplies
vdda vdda_s 0 {vdd}
rvdda vdda_s vdda 1
vddl vddl_s 0 {vdd_logic}
rvddl vddl_s vddl 1

* hv inverter sized as the CDM's output stage, with the QOUT_HV wire of the top level
vin in_s 0 pwl(0 0 2u 0 2.001u {vdd} 4u {vdd} 4.001u 0)
rin in_s in_g 1k
xdrivep in in_g vdda vdda sg13_hv_pmos w=2u l=0.5u
xdriven in in_g 0 0 sg13_hv_nmos w=1u l=0.6u
xwire in 0 cparasitic c=20f

xdut vddl 0 in out pamtri_level_down
xload load out vddl 0 sg13g2_buf_1

.save v(in) v(out) v(vdda) v(vddl)

.control
tran 0.1n 6u 0 10n
meas tran analog find v(vdda) at=1u
meas tran logic find v(vddl) at=1u
let half = analog/2
let logic_half = logic/2
meas tran t_in_rise when v(in)=half rise=1
meas tran t_in_fall when v(in)=half fall=1
meas tran t_out_rise when v(out)=logic_half rise=1
meas tran t_out_fall when v(out)=logic_half fall=1

let rise_ns = 1e9*(t_out_rise - t_in_rise)
let fall_ns = 1e9*(t_out_fall - t_in_fall)
let delay_ns = max(rise_ns, fall_ns)
echo "rise_ns = $&rise_ns"
echo "fall_ns = $&fall_ns"
echo "delay_ns = $&delay_ns"
.endc
.end
