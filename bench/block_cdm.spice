charge-discharge module, one frame at mid-scale

.param idiff=1u
.param ioffset=5.333u
.param idischarge=2u
.param edge=20n
.param start=0.24m

* supplies and reference
vsupply supply 0 {vdd}
rsupply supply vdda 1
csupply vdda 0 10p
vlogic vddl 0 {vdd_logic}
vref refsrc 0 1.0
rref refsrc vr 1k

* expected pulse width in us, as a node for the control block
vexpected expected 0 {1000*idiff/idischarge}

* bias block sinks 1 uA
ibias bias 0 1u

* follower drains of the two v-i converters
isensor isen 0 {ioffset+idiff}
rsensor isen 0 1g
csensor isen 0 100f
imultiple imul 0 pwl(0 {ioffset} 40u {ioffset} 41u {idischarge} 140u {idischarge} 141u {ioffset}
+ {start+0.5m} {ioffset} {start+0.5m+1u} {idischarge} {start+1.9m} {idischarge} {start+1.9m+1u} {ioffset})
rmultiple imul 0 1g
cmultiple imul 0 100f

* phase controls at vdda level from the shifters
* A short frame after the precharge leaves cp at the comparator's trip, as a frame before
* it would, and the frame that follows is measured. DIS falls in 100 ns after the short
* frame, because at 20 ns a few mismatch samples stopped there with timestep too small.
vchg chgsrc 0 pwl(0 0 20u 0 {20u+edge} {vdd} 40u {vdd} {40u+edge} 0
+ {start} 0 {start+edge} {vdd} {start+0.5m} {vdd} {start+0.5m+edge} 0)
vchgb chgbsrc 0 pwl(0 {vdd} 20u {vdd} {20u+edge} 0 40u 0 {40u+edge} {vdd}
+ {start} {vdd} {start+edge} 0 {start+0.5m} 0 {start+0.5m+edge} {vdd})
vdis dissrc 0 pwl(0 0 40u 0 {40u+edge} {vdd} 140u {vdd} 140.1u 0
+ {start+0.5m} 0 {start+0.5m+edge} {vdd} {start+1.9m} {vdd} {start+1.9m+edge} 0)
vdisb disbsrc 0 pwl(0 {vdd} 40u {vdd} {40u+edge} 0 140u 0 140.1u {vdd}
+ {start+0.5m} {vdd} {start+0.5m+edge} 0 {start+1.9m} 0 {start+1.9m+edge} {vdd})
vpre presrc 0 pwl(0 {vdd} 15u {vdd} {15u+edge} 0)
vpreb prebsrc 0 pwl(0 0 15u 0 {15u+edge} {vdd})
rchg chgsrc chg 1k
rchgb chgbsrc chgb 1k
rdis dissrc dis 1k
rdisb disbsrc disb 1k
rpre presrc pre 1k
rpreb prebsrc preb 1k

xcdm vdda 0 isen imul vr chg chgb dis disb pre preb cmp qout bias cp pamtri_cdm

* next stages: down-shifter input on qout, an hv inverter on cmp
xloadqn qoutl qout 0 0 sg13_hv_nmos w=0.5u l=0.6u
xloadqp qoutl qout vddl vddl sg13_hv_pmos w=1u l=0.5u
xloadcn cmpl cmp 0 0 sg13_hv_nmos w=0.5u l=0.6u
xloadcp cmpl cmp vdda vdda sg13_hv_pmos w=1u l=0.5u

.options method=gear reltol=1e-4 trtol=1
.save v(cp) v(qout) v(cmp) v(isen) v(imul) v(vdda) i(vsupply) @isensor[current] @imultiple[current] v(expected)

.control
* The run stops as DIS falls, for the same reason, so the supply current is averaged over
* the idle time before the frame instead of the one after it.
tran 0.2u 2.14m 0 1u
let begin = 0.24m
let finish = 2.14m
let period = begin - 0.1m
meas tran vsupply find v(vdda) at=1m
let half = vsupply/2
let settled = begin + 0.1m
meas tran trise when v(qout)=$&half rise=1 td=$&settled
meas tran tfall when v(qout)=$&half fall=1 td=$&settled
let tpw = (tfall - trise)*1e6
meas tran tpwexp find v(expected) at=1m
let err = (tpw - tpwexp)/1000*100
let tafter = tfall + 20u
let frameend = begin + 1.88m
meas tran qoutafter max v(qout) from=$&tafter to=$&frameend
meas tran cpmax max v(cp) from=$&begin to=$&finish
meas tran cpmin min v(cp) from=$&begin to=$&finish
meas tran isenmin min v(isen) from=$&begin to=$&finish
meas tran imulmin min v(imul) from=$&begin to=$&finish
let midcharge = begin + 0.4m
meas tran isencharge find v(isen) at=$&midcharge
let vsgd2 = vsupply - isencharge

* discharge settling: cp's settled slope extrapolated back to the start of the discharge
let dsgstart = begin + 0.5m
let early = dsgstart + 100u
let late = dsgstart + 400u
meas tran cpstart find v(cp) at=$&dsgstart
meas tran cpearly find v(cp) at=$&early
meas tran cplate find v(cp) at=$&late
let slope = (cpearly - cplate)/(late - early)
let lost = 1e6*((cpstart - cpearly)/slope - (early - dsgstart))
meas tran itotal avg i(vsupply) from=$&period to=$&finish
meas tran isinks avg @isensor[current] from=$&period to=$&finish
meas tran isinkm avg @imultiple[current] from=$&period to=$&finish
let swing = (cpmax - cpmin)*1000
let idd = -itotal*1e6
let iown = (-itotal - isinks - isinkm - 1u)*1e6
echo "tpw_us = $&tpw"
echo "error_pct = $&err"
echo "qout_after_trip_v = $&qoutafter"
echo "settling_us = $&lost"
echo "cp_swing_mv = $&swing"
echo "cp_max_v = $&cpmax"
echo "cp_min_v = $&cpmin"
echo "isen_min_v = $&isenmin"
echo "imul_min_v = $&imulmin"
echo "d2_vsg_v = $&vsgd2"
echo "idd_ua = $&idd"
echo "idd_own_ua = $&iown"
.endc
.end
