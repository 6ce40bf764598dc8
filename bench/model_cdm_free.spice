Pamtri model parameters, charge-discharge module with Cp free, Cp, leakage and the comparator delay
.include bench/defaults.spice

.param ios_level=5.24u idsg_level=2u known=20n edge=20n

* 10 fS from every node gives the discharge side's gates, held while DIS is low, a DC
* solution at the start
.options rshunt=1e14

vdda_src vdda_in 0 {vdd}
rvdda vdda_in vdda 1
cvdda_pad vdda 0 10p
ibias_src bias 0 {ibias}
vr_src vr_in 0 {vr}
rvr vr_in vr 1k

* follower drains: a 2 uA difference throughout, so the charge mirror sits at a working
* current, and the discharge input from 1 to 8 us and from 210 us, each step 1 us long
* after its DIS edge, as the multiple-input loop makes it
isensor isen 0 {ios_level + 2u}
rsensor isen 0 1g
csensor isen 0 100f
imultiple imul 0 pwl(0 {ios_level} 1u {ios_level} 2u {idsg_level} 8u {idsg_level} 9u {ios_level}
+ 210u {ios_level} 211u {idsg_level})
rmultiple imul 0 1g
cmultiple imul 0 100f

* Cp precharged to VR until 10 us, then a known current in and out with every gate off
iknown 0 cp pwl(0 0 15u 0 15.1u {known} 60u {known} 60.1u 0 110u 0 110.1u {-known} 160u {-known} 160.1u 0)

* phase controls at VDDA levels through 1 kohm: a discharge phase from 1 to 8 us, under
* PRE, in which the discharge diode takes its level, charge 160 to 210 us, discharge 210 to
* 380 us
vpre pre_in 0 pwl(0 {vdd} 10u {vdd} {10u + edge} 0)
vpreb preb_in 0 pwl(0 0 10u 0 {10u + edge} {vdd})
vchg chg_in 0 pwl(0 0 160u 0 {160u + edge} {vdd} 210u {vdd} {210u + edge} 0)
vchgb chgb_in 0 pwl(0 {vdd} 160u {vdd} {160u + edge} 0 210u 0 {210u + edge} {vdd})
vdis dis_in 0 pwl(0 0 1u 0 {1u + edge} {vdd} 8u {vdd} {8u + edge} 0 210u 0 {210u + edge} {vdd}
+ 380u {vdd} {380u + edge} 0)
vdisb disb_in 0 pwl(0 {vdd} 1u {vdd} {1u + edge} 0 8u 0 {8u + edge} {vdd} 210u {vdd} {210u + edge} 0
+ 380u 0 {380u + edge} {vdd})
rpre pre_in pre 1k
rpreb preb_in preb 1k
rchg chg_in chg 1k
rchgb chgb_in chgb 1k
rdis dis_in dis 1k
rdisb disb_in disb 1k

xcdm vdda 0 isen imul vr chg chgb dis disb pre preb cmp qout bias cp pamtri_cdm

* next stages: down-shifter input on qout, an hv inverter on cmp
xloadqn qoutl qout 0 0 sg13_hv_nmos w=0.5u l=0.6u
xloadqp qoutl qout vdda vdda sg13_hv_pmos w=1u l=0.5u
xloadcn cmpl cmp 0 0 sg13_hv_nmos w=0.5u l=0.6u
xloadcp cmpl cmp vdda vdda sg13_hv_pmos w=1u l=0.5u

vlevel_known level_known 0 {known}
rlevel_known level_known 0 1meg

.control
tran 20n 400u 0 0.2u
let known = v(level_known)[0]
echo "known_a = $&known"

* slopes with the known current in, none, and out
meas tran plus_start find v(cp) at=20u
meas tran plus_end find v(cp) at=55u
meas tran none_start find v(cp) at=70u
meas tran none_end find v(cp) at=105u
meas tran minus_start find v(cp) at=120u
meas tran minus_end find v(cp) at=155u
let plus_slope = (plus_end - plus_start)/35u
let none_slope = (none_end - none_start)/35u
let minus_slope = (minus_end - minus_start)/35u
echo "plus_slope_v_per_s = $&plus_slope"
echo "none_slope_v_per_s = $&none_slope"
echo "minus_slope_v_per_s = $&minus_slope"

* discharge slope and the Cp level at the CMP fall
meas tran supply_v avg v(vdda) from=200u to=400u
let half = supply_v/2
meas tran fall_time when v(cmp)=$&half fall=1 td=215u
let early = fall_time - 40u
let late = fall_time - 10u
meas tran early_v find v(cp) at=$&early
meas tran late_v find v(cp) at=$&late
meas tran trip_v find v(cp) at=fall_time
meas tran vr_v avg v(vr) from=215u to=400u
let discharge_slope = (early_v - late_v)/30u
let trip_offset = trip_v - vr_v
let fall_us = fall_time*1e6
echo "discharge_slope_v_per_s = $&discharge_slope"

* time the discharge runs early while the mirrors settle: the settled slope back to 210 us
meas tran start_v find v(cp) at=210u
let lost = (start_v - early_v)/discharge_slope - (early - 210u)
echo "settling_s = $&lost"
echo "cmp_fall_offset_v = $&trip_offset"
echo "cmp_fall_us = $&fall_us"
.endc
.end
