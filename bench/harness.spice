* the whole circuit finds no operating point without a weak shunt on every node; 1e13 ohm
* moves Cp by under 10 uV over a frame
.options rshunt=1e13

.param tap0={tap_code - 2*floor(tap_code/2)}
.param tap1={floor(tap_code/2) - 2*floor(tap_code/4)}
.param tap2={floor(tap_code/4)}

* supplies through 1 ohm
rvdda vdda_in vdda 1
rvddl vddl_in vddl 1
rvssa vssa 0 1
rvssl vssl 0 1

* bench voltages through their source resistance
rdsg vdsg_in vdsg 1k
rvr vr_in vr 1k
etap0 tap0_in 0 vdda 0 {tap0}
etap1 tap1_in 0 vdda 0 {tap1}
etap2 tap2_in 0 vdda 0 {tap2}
rtap0 tap0_in tap0 1k
rtap1 tap1_in tap1 1k
rtap2 tap2_in tap2 1k

* readout
xtop vdda vssa vddl vssl vsen vdsg vr ibias ictat tap0 tap1 tap2 ms1 ms2 pre qout vos cmp pamtri_top

* frame timing: SW high for Tsw every sw_period, first rising at sw_start; the SW
* breakpoints below follow these
.param sw_start=100u tsw=0.5m sw_period=1m
vsw_src sw_in 0 pulse(0 {vdd_logic} {sw_start} 10n 10n {tsw - 10n} {sw_period})

* sequencer in Icarus, clocked by a digital source
vclock_control clock_control 0 1
aclock clock_control clock_d clock_250k
.model clock_250k d_osc(cntl_array=[0 1] freq_array=[250e3 250e3] duty_cycle=0.5 init_phase=0
+ rise_delay=1e-10 fall_delay=1e-10)
rsw sw_in sw 50
csw sw 0 100f
rreset reset_in reset 50
creset reset 0 100f
ainputs [reset sw qout] [reset_d sw_d qout_d] logic_in
.model logic_in adc_bridge(in_low={vdd_logic/2} in_high={vdd_logic/2} rise_delay=1e-10 fall_delay=1e-10)
asequencer [clock_d reset_d sw_d qout_d] [ms1_d ms2_d pre_d valid_d overrange_d] sequencer
.model sequencer d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/pamtri_sequencer.vvp"]
* Clock-to-output and routing delay of the logic. It also keeps the analog response to a
* clock edge out of the timestep that ends on that edge, because Icarus cannot step back
* in time when ngspice rejects a step.
adelay_ms1 ms1_d ms1_late logic_delay
adelay_ms2 ms2_d ms2_late logic_delay
adelay_pre pre_d pre_late logic_delay
.model logic_delay d_buffer(rise_delay=20n fall_delay=20n)
aoutputs [ms1_late ms2_late pre_late] [ms1_core ms2_core pre_core] logic_out
aflags [valid_d overrange_d] [valid overrange] logic_out
* 5 ns edges into the kit buffers; with 0.2 ns the transient stopped on a timestep
* too small at an MS2 fall with VDDA at 3.6 V
.model logic_out dac_bridge(out_low=0 out_high={vdd_logic} t_rise=5n t_fall=5n)

* Analog breakpoints around the logic events, each source into 1 Mohm. XSPICE puts a
* time point on an event but none at the end of a bridge ramp, so one long step spans
* the shifters' flip and PSP runs to NaN. The clock edges lie at 2 us + k x 2 us: a point
* 2 ns before each keeps the step that ends on the edge short, because ngspice must not
* reject a step after Icarus has taken the edge. MS1 and MS2 move only 20 ns after a SW
* edge and 20 ns after the clock edge that ends the hold (MS2 falling at 1998 us + k x 2 ms),
* so only those ramps get points at both ends. PRE moves only in the startup bench.
vbreak_clock break_clock 0 pwl(0 0 2u 1 4u 0) r=0 td=3.998u
rbreak_clock break_clock 0 1meg
* SW crosses the logic threshold 5 ns after its edge starts; 20 ns later the 5 ns bridge
* ramp of MS1 or MS2 begins, bracketed by points 1 ns before and after it
vbreak_sw break_sw 0 pulse(0 1 {sw_start + 24n} 6n 6n {tsw - 6n} {sw_period})
rbreak_sw break_sw 0 1meg
vbreak_hold break_hold 0 pulse(0 1 1998.0203u 5n 5n 1u 2m)
rbreak_hold break_hold 0 1meg

* kit cells between the logic and the readout
xdrive_ms1 ms1 ms1_core vddl vssl sg13g2_buf_2
xdrive_ms2 ms2 ms2_core vddl vssl sg13g2_buf_2
xdrive_pre pre pre_core vddl vssl sg13g2_buf_2
xload_qout qout_load qout vddl vssl sg13g2_buf_1
cload_qout qout_load 0 5f

* pad and wire capacitance behind the 1 ohm supply resistors, and decoupling on VDDA
* (200 pF with 0.5 ohm in series; without its damping the transient stopped at MS2 falls
* under ripple)
cvdda_pad vdda vssa 10p
cvddl_pad vddl vssl 10p
rvdda_decoupling vdda vdda_decoupling 0.5
cvdda_decoupling vdda_decoupling vssa 200p
