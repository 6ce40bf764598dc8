Pamtri model parameters, charge-discharge module with Cp held, mirror ratios and comparator trip points
.include bench/defaults.spice

* ios_level is Vos/R at this corner, from the CTAT and converter runs before
.param ios_level=5.24u idsg_level=2u isen_level=6.33u

* The gates held while DIS is low have no DC solution of their own, and ngspice's
* transient fallback left the charge currents wrong. 10 fS from every node settles them
* and moves no figure by more than 4e-5.
.options rshunt=1e14

vdda_src vdda_in 0 {vdd}
rvdda vdda_in vdda 1
cvdda_pad vdda 0 10p
ibias_src bias 0 {ibias}
vr_src vr_in 0 {vr}
rvr vr_in vr 1k

* follower drains of the two converters; the transient runs with the discharge input
isensor isen 0 dc {ios_level + 0.2u} pwl(0 {isen_level} 1 {isen_level})
rsensor isen 0 1g
csensor isen 0 100f
imultiple imul 0 dc {ios_level} pwl(0 {idsg_level} 1 {idsg_level})
rmultiple imul 0 1g
cmultiple imul 0 100f

* phase controls at VDDA levels through 1 kohm; the transient starts with DIS high, so the
* discharge diode and its copy start at their level, arms the latch with DIS low from 2 us,
* then discharges from 10 to 100 us
vchg chg_in 0 dc {vdd} pwl(0 0 1 0)
vchgb chgb_in 0 dc 0 pwl(0 {vdd} 1 {vdd})
vdis dis_in 0 dc 0 pwl(0 {vdd} 2u {vdd} 2.02u 0 10u 0 10.02u {vdd} 100u {vdd} 100.02u 0)
vdisb disb_in 0 dc {vdd} pwl(0 0 2u 0 2.02u {vdd} 10u {vdd} 10.02u 0 100u 0 100.02u {vdd})
rchg chg_in chg 1k
rchgb chgb_in chgb 1k
rdis dis_in dis 1k
rdisb disb_in disb 1k
vpre pre 0 0
vpreb preb 0 {vdd}

* Cp held: two levels for the discharge ratio, then a slow fall and rise through VR
* at 20 uV/us for the comparator's trip points
vcp cp_in 0 dc {vr + 0.02} pwl(0 {vr + 0.02} 50u {vr + 0.02} 51u {vr + 0.5} 110u {vr + 0.5}
+ 111u {vr + 0.01} 150u {vr + 0.01} 1150u {vr - 0.01} 1200u {vr - 0.01} 2200u {vr + 0.01})
rcp cp_in cp 1

* levels for the control block
vlevel_ios level_ios 0 {ios_level}
rlevel_ios level_ios 0 1meg
vlevel_low level_low 0 {vr + 0.02}
rlevel_low level_low 0 1meg
vlevel_high level_high 0 {vr + 0.5}
rlevel_high level_high 0 1meg

xcdm vdda 0 isen imul vr chg chgb dis disb pre preb cmp qout bias cp pamtri_cdm

* next stages: down-shifter input on qout, an hv inverter on cmp
xloadqn qoutl qout 0 0 sg13_hv_nmos w=0.5u l=0.6u
xloadqp qoutl qout vdda vdda sg13_hv_pmos w=1u l=0.5u
xloadcn cmpl cmp 0 0 sg13_hv_nmos w=0.5u l=0.6u
xloadcp cmpl cmp vdda vdda sg13_hv_pmos w=1u l=0.5u

.control
* charge current into Cp's holding source: two differences, a step of Imul, two Cp levels
op
let ios = v(level_ios)
let low = v(level_low)
let high = v(level_high)
set ios = $&ios
set low = $&low
set high = $&high
let small = $ios + 0.2e-6
let large = $ios + 2e-6
let stepped = $ios + 0.5e-6
set small = $&small
set large = $&large
set stepped = $&stepped
echo "cp_low_v = $low"
echo "cp_high_v = $high"
echo "charge_small_difference_a = 0.2e-6"
echo "charge_large_difference_a = 2e-6"
echo "charge_copy_step_a = 0.5e-6"

alter isensor dc=$small
op
let charge = i(vcp)
echo "charge_small_a = $&charge"
alter isensor dc=$large
op
let charge = i(vcp)
echo "charge_large_a = $&charge"
alter imultiple dc=$stepped
op
let charge = i(vcp)
echo "charge_copy_a = $&charge"
alter imultiple dc=$ios
alter vcp dc=$high
op
let charge = i(vcp)
echo "charge_high_large_a = $&charge"
alter isensor dc=$small
op
let charge = i(vcp)
echo "charge_high_small_a = $&charge"

* discharge at the two levels, then the trip points
tran 0.1u 2.2m 0 0.5u
meas tran discharge_low avg i(vcp) from=40u to=50u
meas tran discharge_high avg i(vcp) from=90u to=100u
let discharge_low_a = -discharge_low
let discharge_high_a = -discharge_high
echo "discharge_low_a = $&discharge_low_a"
echo "discharge_high_a = $&discharge_high_a"
meas tran supply_v avg v(vdda) from=150u to=2.2m
let half = supply_v/2
meas tran fall_time when v(cmp)=$&half fall=1 td=150u
meas tran rise_time when v(cmp)=$&half rise=1 td=1200u
meas tran trip_fall_v find v(cp) at=fall_time
meas tran trip_rise_v find v(cp) at=rise_time
meas tran vr_v avg v(vr) from=150u to=2.2m
let trip_fall = trip_fall_v - vr_v
let trip_rise = trip_rise_v - vr_v
echo "trip_fall_offset_v = $&trip_fall"
echo "trip_rise_offset_v = $&trip_rise"
.endc
.end
