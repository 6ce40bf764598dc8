charge-discharge module, two frames at mid-scale

.param idiff=1u
.param ioffset=5.333u
.param idischarge=2u
.param edge=20n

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
imultiple imul 0 pulse({ioffset} {idischarge} 0.5m 1u 1u {1.4m-1u} 2m)
rmultiple imul 0 1g
cmultiple imul 0 100f

* phase controls at vdda level from the shifters
vchg chgsrc 0 pulse(0 {vdd} 0 {edge} {edge} {0.5m-edge} 2m)
vchgb chgbsrc 0 pulse({vdd} 0 0 {edge} {edge} {0.5m-edge} 2m)
vdis dissrc 0 pulse(0 {vdd} 0.5m {edge} {edge} {1.4m-edge} 2m)
vdisb disbsrc 0 pulse({vdd} 0 0.5m {edge} {edge} {1.4m-edge} 2m)
vpre presrc 0 pwl(0 {vdd} 50u {vdd} {50u+edge} 0)
vpreb prebsrc 0 pwl(0 0 50u 0 {50u+edge} {vdd})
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

.options method=gear reltol=1e-4
.save v(cp) v(qout) v(cmp) v(isen) v(imul) v(vdda) i(vsupply) @isensor[current] @imultiple[current] v(expected)

.control
tran 0.2u 4m 0 1u
meas tran vsupply find v(vdda) at=1m
let half = vsupply/2
meas tran trise when v(qout)=$&half rise=1 td=2.1m
meas tran tfall when v(qout)=$&half fall=1 td=2.1m
let tpw = (tfall - trise)*1e6
meas tran tpwexp find v(expected) at=1m
let err = (tpw - tpwexp)/1000*100
let tafter = tfall + 20u
meas tran qoutafter max v(qout) from=$&tafter to=3.88m
meas tran cpmax max v(cp) from=2m to=4m
meas tran cpmin min v(cp) from=2m to=4m
meas tran isenmin min v(isen) from=2m to=4m
meas tran imulmin min v(imul) from=2m to=4m
meas tran isencharge find v(isen) at=2.4m
let vsgd2 = vsupply - isencharge
meas tran itotal avg i(vsupply) from=2m to=4m
meas tran isinks avg @isensor[current] from=2m to=4m
meas tran isinkm avg @imultiple[current] from=2m to=4m
let swing = (cpmax - cpmin)*1000
let idd = -itotal*1e6
let iown = (-itotal - isinks - isinkm - 1u)*1e6
echo "tpw_us = $&tpw"
echo "error_pct = $&err"
echo "qout_after_trip_v = $&qoutafter"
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
