vdsg_src vdsg_in 0 pwl(0 0 {up} 0 {up + ramp} {vdsg})
vr_src vr_in 0 pwl(0 0 {up} 0 {up + ramp} {vr})
ibias_src vdda ibias pwl(0 0 {up} 0 {up + ramp} {ibias})
ictat_src vdda ictat pwl(0 0 {up} 0 {up + ramp} {ictat})
