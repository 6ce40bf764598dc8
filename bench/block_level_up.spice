up-shifter delay from a VDDL stdcell edge into 50 fF

.include sg13g2_stdcell.spice

* VDDA rises before VDDL, so the shifter's own hold sets X low before the first edge. An
* operating point alone can leave the latch metastable.
vdda vdda_s 0 pwl(0 0 1u {vdd})
rvdda vdda_s vdda 1
vddl vddl_s 0 pwl(0 0 2u 0 3u {vdd_logic})
rvddl vddl_s vddl 1

* logic input through its source impedance into a stdcell
vin in_s 0 pwl(0 0 10u 0 10.01u {vdd_logic} 20u {vdd_logic} 20.01u 0)
rin in_s in_r 1k
xbuf in in_r vddl 0 sg13g2_buf_1

xdut vddl 0 vdda 0 in out outb pamtri_level_up
cout out 0 50f
coutb outb 0 50f

.save v(in) v(out) v(outb) v(vdda) v(vddl)

.control
tran 0.1n 30u 0 10n
meas tran analog find v(vdda) at=9u
meas tran logic find v(vddl) at=9u
let half = analog/2
let logic_half = logic/2
meas tran out_before find v(out) at=9.9u
meas tran t_in_rise when v(in)=logic_half rise=1 from=9.9u
meas tran t_in_fall when v(in)=logic_half fall=1 from=19.9u
meas tran t_out_rise when v(out)=half rise=1 from=9.9u
meas tran t_out_fall when v(out)=half fall=1 from=19.9u

let rise_ns = 1e9*(t_out_rise - t_in_rise)
let fall_ns = 1e9*(t_out_fall - t_in_fall)
let delay_ns = max(rise_ns, fall_ns)
echo "out_before_v = $&out_before"
echo "rise_ns = $&rise_ns"
echo "fall_ns = $&fall_ns"
echo "delay_ns = $&delay_ns"
.endc
.end
