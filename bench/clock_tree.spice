* clock chain on VDDL, toggled by the bench clock
aclock_out [clock_d] [clock_core] logic_out
xclock1 clock1 clock_core vddl vssl sg13g2_buf_2
xclock2 clock2 clock1 vddl vssl sg13g2_buf_4
xclock3 clock3 clock2 vddl vssl sg13g2_buf_8
xclock4 clock4 clock3 vddl vssl sg13g2_buf_8
cclock1 clock1 vssl 20f
cclock2 clock2 vssl 80f
cclock3 clock3 vssl 200f
cclock4 clock4 vssl 400f

* points 1 ns before and after every bridge ramp of the clock
vbreak_chain break_chain 0 pulse(0 1 {clock_rise - 1n} {bridge_edge + 2n} {bridge_edge + 2n}
+ {clock_period/2 - bridge_edge - 2n} {clock_period})
rbreak_chain break_chain 0 1meg
