* clock tree stand-in toggling on VDDL
aclock_out [clock_d] [clock_core] logic_out
xclock1 clock1 clock_core vddl vssl sg13g2_buf_2
xclock2 clock2 clock1 vddl vssl sg13g2_buf_4
xclock3 clock3 clock2 vddl vssl sg13g2_buf_8
xclock4 clock4 clock3 vddl vssl sg13g2_buf_8
cclock1 clock1 vssl 20f
cclock2 clock2 vssl 80f
cclock3 clock3 vssl 200f
cclock4 clock4 vssl 400f
