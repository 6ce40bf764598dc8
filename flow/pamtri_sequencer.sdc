set clk_period 4000.0
create_clock -name CLK -period $clk_period [get_ports clk]

# SW, RESET and QOUT are asynchronous to CLK and are taken through the synchronisers
# (RESET through its own synchroniser), so their budgets are a fraction of the period
set inputs  [get_ports {reset sw qout}]
set outputs [all_outputs]

set_driving_cell -lib_cell sg13g2_buf_2 -pin X $inputs
set_input_delay  -clock CLK -max [expr {0.2 * $clk_period}] $inputs
set_input_delay  -clock CLK -min 0.0 $inputs

# one sg13g2_buf_2 input at the fast corner, rounded up (pF)
set_load 0.003 $outputs
set_output_delay -clock CLK -max [expr {0.2 * $clk_period}] $outputs
set_output_delay -clock CLK -min 0.0 $outputs

# MS1 and MS2 follow SW through gates only, so the charge time equals the SW high time.
# These port-to-port paths are timed within the budgets above and need no exception.

# 5% derate, early and late
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# the file is read again once the tree is built
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}
