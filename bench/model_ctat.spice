Pamtri model parameters, CTAT offset voltage of the held tap over 0 to 70 C
.include bench/defaults.spice
.include bench/tap.spice
.param tap0={tap_code - 2*floor(tap_code/2)}
.param tap1={floor(tap_code/2) - 2*floor(tap_code/4)}
.param tap2={floor(tap_code/4)}

vdda_src vdda_in 0 {vdd}
rvdda vdda_in vdda 1
ictat_src vdda ictat {ictat}
etap0 tap0_in 0 vdda 0 {tap0}
etap1 tap1_in 0 vdda 0 {tap1}
etap2 tap2_in 0 vdda 0 {tap2}
rtap0 tap0_in tap0 1k
rtap1 tap1_in tap1 1k
rtap2 tap2_in tap2 1k

xctat vdda 0 ictat tap0 tap1 tap2 vos pamtri_ctat

* offset pair gate of the multiple-input converter
xload 0 vos 0 vdda sg13_hv_pmos w=16u l=10u

.control
dc temp 0 70 5
set wr_singlescale
set wr_vecnames
wrdata ctat.txt v(vos)
let points = length(v(vos))
echo "ctat_points = $&points"
.endc
.end
