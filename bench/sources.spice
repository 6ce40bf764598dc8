vddl_src vddl_in 0 pwl(0 0 {up} 0 {up + ramp} {vdd_logic})
vreset_src reset_in 0 pwl(0 0 {up} 0 {up + ramp} {vdd_logic} 40u {vdd_logic} 40.01u 0)
vdsg_src vdsg_in 0 pwl(0 0 {up} 0 {up + ramp} {vdsg})
vr_src vr_in 0 pwl(0 0 {up} 0 {up + ramp} {vr})
ibias_src vdda ibias pwl(0 0 {up} 0 {up + ramp} {ibias})
ictat_src vdda ictat pwl(0 0 {up} 0 {up + ramp} {ictat})
