vdsg_src vdsg_in 0 {vdsg}
vr_src vr_in 0 {vr}
ibias_src vdda ibias {ibias}
ictat_src vdda ictat {ictat}
