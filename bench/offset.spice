Pamtri input-referred offset of the V-I chain from DC charge currents
.include bench/tap.spice
.param tap0={tap_code - 2*floor(tap_code/2)}
.param tap1={floor(tap_code/2) - 2*floor(tap_code/4)}
.param tap2={floor(tap_code/4)}
.options rshunt=1e13

* supplies and bench sources
vdda_src vdda_in 0 {vdd}
rvdda vdda_in vdda 1
cvdda_pad vdda 0 10p
vdsg_src vdsg_in 0 0.3
rdsg vdsg_in vdsg 1k
vr_src vr_in 0 1.0
rvr vr_in vr 1k
ibias_src vdda ibias 1u
ictat_src vdda ictat 1u
etap0 tap0 0 vdda 0 {tap0}
etap1 tap1 0 vdda 0 {tap1}
etap2 tap2 0 vdda 0 {tap2}

* input from a plain source, set from VOS in the control block
vsen_src vsen_in 0 0.8
rsen vsen_in vsen 1k

* phase controls at VDDA levels; Cp held 0.3 V above VR so the comparator is decided
vchg chg 0 0
vchgb chgb 0 {vdd}
vdis dis 0 0
vdisb disb 0 {vdd}
vpre pre 0 0
vpreb preb 0 {vdd}
vcp cp 0 1.3

* the chain
xbias vdda 0 ibias bsen bdual bcdm pamtri_bias
xconverters vdda 0 vsen vos vdsg dis disb isen imul bsen bdual src_sensor src_sensor src_dual src_dual pamtri_converters
xctat vdda 0 ictat tap0 tap1 tap2 vos pamtri_ctat
xcdm vdda 0 isen imul vr chg chgb dis disb pre preb cmp qout bcdm cp pamtri_cdm

.control
* Each op starts a new plot, so values are carried in variables. VOS comes from a first
* operating point and does not depend on VSEN or CHG.
op
let high = v(vdda_in)
let vsen_low = v(vos) + 0.03
let vsen_high = v(vos) + 0.3
set high = $&high
set vsen_low = $&vsen_low
set vsen_high = $&vsen_high
alter vchg dc=$high
alter vchgb dc=0

* charge current at 30 and 300 mV above VOS
alter vsen_src dc=$vsen_low
op
let input_low = v(vsen) - v(vos)
let charge_low = i(vcp)
set input_low = $&input_low
set charge_low = $&charge_low
alter vsen_src dc=$vsen_high
op
let input_high = v(vsen) - v(vos)
let charge_high = i(vcp)
set input_high = $&input_high
set charge_high = $&charge_high

let charge_low_na = $charge_low * 1e9
let charge_high_na = $charge_high * 1e9
let offset_mv = 1e3 * ($input_low - $charge_low * ($input_high - $input_low) / ($charge_high - $charge_low))
let charge_gain_na_per_mv = ($charge_high - $charge_low) * 1e9 / (1e3 * ($input_high - $input_low))
echo "charge_low_na = $&charge_low_na"
echo "charge_high_na = $&charge_high_na"
echo "charge_gain_na_per_mv = $&charge_gain_na_per_mv"
echo "offset_mv = $&offset_mv"
.endc
.end
