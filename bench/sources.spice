vddl_src vddl_in 0 pwl(0 0 {up} 0 {up + ramp} {vdd_logic})
* RESET is asserted with a 10 ns edge at 9 us, with VDDL at 40 % of its level and between
* two clock edges. Following VDDL up, it crossed the logic threshold with the clock edge at
* 10 us, where ngspice once rejected a step that Icarus had already taken.
vreset_src reset_in 0 pwl(0 0 {up + 0.4*ramp} 0 {up + 0.4*ramp + 10n} {vdd_logic} 40u {vdd_logic} 40.01u 0)
* Breakpoints close round RESET's threshold crossing, 5 ns into its edge, keep the step
* that takes the event short. In 2 of 16 mismatch samples of the conversion a longer step
* was rejected there after Icarus had taken the event.
vbreak_reset break_reset 0 pwl(0 0 {up + 0.4*ramp - 2n} 0 {up + 0.4*ramp + 4n} 1 {up + 0.4*ramp + 5n} 0
+ {up + 0.4*ramp + 6n} 1 {up + 0.4*ramp + 12n} 0)
rbreak_reset break_reset 0 1meg
vdsg_src vdsg_in 0 pwl(0 0 {up} 0 {up + ramp} {vdsg})
vr_src vr_in 0 pwl(0 0 {up} 0 {up + ramp} {vr})
ibias_src vdda ibias pwl(0 0 {up} 0 {up + ramp} {ibias})
ictat_src vdda ictat pwl(0 0 {up} 0 {up + ramp} {ictat})
