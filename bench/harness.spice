* A weak shunt on every node gives the nodes without a DC path a defined start, and moves
* Cp by under 10 uV over a frame. Without it the fast_hot conversion still ran but moved
* by 0.007 % FS.
.options rshunt=1e13

.param tap0={tap_code - 2*floor(tap_code/2)}
.param tap1={floor(tap_code/2) - 2*floor(tap_code/4)}
.param tap2={floor(tap_code/4)}

* supplies through 1 ohm
rvdda vdda_in vdda 1
rvddl vddl_in vddl 1

* The logic bench joins VSSA and VSSL at the package through 0.3 ohm and 1 nH shared by
* both, an estimate for about 1 mm of bond wire (1 nH) and a package lead and board return
* of a few hundred milliohm.
.if (shared_return == 1)
rvssa vssa ground_return 1
rvssl vssl ground_return 1
rreturn ground_return ground_lead 0.3
lreturn ground_lead 0 1n
.else
rvssa vssa 0 1
rvssl vssl 0 1
.endif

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

* sequencer in Icarus, clocked by a digital source; hold_clocks is HOLD_CLOCKS of the RTL
.param clock_period=4u clock_rise=2u hold_clocks=100 bridge_edge=5n
vclock_control clock_control 0 1
aclock clock_control clock_d clock_250k
.model clock_250k d_osc(cntl_array=[0 1] freq_array=[{1/clock_period} {1/clock_period}] duty_cycle=0.5 init_phase=0
+ rise_delay=1e-10 fall_delay=1e-10)
rsw sw_in sw 50
csw sw 0 100f
rreset reset_in reset 50
creset reset 0 100f
ainputs [reset sw qout] [reset_d sw_d qout_d] logic_in
.model logic_in adc_bridge(in_low={vdd_logic/2} in_high={vdd_logic/2} rise_delay=1e-10 fall_delay=1e-10)
asequencer [clock_d reset_d sw_d qout_d] [ms1_d ms2_d pre_d valid_d overrange_d] sequencer
.model sequencer d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/pamtri_sequencer.vvp"]
aoutputs [ms1_d ms2_d pre_d] [ms1_core ms2_core pre_core] logic_out
aflags [valid_d overrange_d] [valid overrange] logic_out
* 5 ns edges into the kit buffers; with the bridge's default 1 ns the fast_hot conversion
* stopped on a timestep too small at the PRE fall after reset
.model logic_out dac_bridge(out_low=0 out_high={vdd_logic} t_rise={bridge_edge} t_fall={bridge_edge})

* Analog breakpoints around the logic events, each source into 1 Mohm. XSPICE puts a
* time point on an event but none at the end of a bridge ramp, so one long step spans
* the shifters' flip and PSP runs to NaN. A point 2 ns before every rising clock edge
* keeps the step that ends on the edge short, because ngspice must not reject a step after
* Icarus has taken the edge. The falling edges get none, which saves about 15 % of the run
* time. MS1 and MS2 move only after a SW edge and after the clock edge that ends the hold,
* so only those ramps get points at both ends. PRE follows RESET and the precharge count
* and has none.
vbreak_clock break_clock 0 pwl(0 0 {clock_period} 1) r=0 td={clock_rise + clock_period - 2n}
rbreak_clock break_clock 0 1meg

* SW crosses the logic threshold 5 ns into its 10 ns edge and is seen by the end of it,
* so the bridge ramp of MS1 or MS2 lies between 5 and 16 ns after the edge starts
vbreak_sw break_sw 0 pulse(0 1 {sw_start + 4n} {bridge_edge + 8n} {bridge_edge + 8n}
+ {tsw - bridge_edge - 8n} {sw_period})
rbreak_sw break_sw 0 1meg

* MS2 falls on the clock edge that ends the hold, hold_clocks - 1 clocks after the first
* rising edge behind the SW fall of the frame's second period. Icarus takes that edge up
* to 1 ns late, so the bracket spans the ramp with 1 ns to spare at both ends.
.param ms2_fall={clock_rise + clock_period*ceil((sw_start + tsw + sw_period - clock_rise)/clock_period)
+ + (hold_clocks - 1)*clock_period}
vbreak_hold break_hold 0 pulse(0 1 {ms2_fall - 1n} {bridge_edge + 3n} {bridge_edge + 3n} 1u {2*sw_period})
rbreak_hold break_hold 0 1meg

* kit cells between the logic and the readout
xdrive_ms1 ms1 ms1_core vddl vssl sg13g2_buf_2
xdrive_ms2 ms2 ms2_core vddl vssl sg13g2_buf_2
xdrive_pre pre pre_core vddl vssl sg13g2_buf_2
xload_qout qout_load qout vddl vssl sg13g2_buf_1
cload_qout qout_load 0 5f

* pad and wire capacitance behind the 1 ohm supply resistors
cvdda_pad vdda vssa 10p
cvddl_pad vddl vssl 10p
