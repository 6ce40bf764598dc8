pamtri readout chain without the logic, two frames at mid-scale

.param edge=20n
.param frame=2m
.param start=0.1m

* the whole chain finds no operating point without a shunt on every node
.options rshunt=1e13
.options method=gear reltol=1e-4

* supplies
vsupply supply 0 {vdd}
rsupply supply vdda 1
csupply vdda 0 10p
vlogic vddl 0 {vdd_logic}

* bench currents
ibias vdda ibias 1u
ictat vdda ictat 1u

* bench voltages
vref refsrc 0 1.0
rref refsrc vr 1k
vdischarge dsgsrc 0 0.3
rdischarge dsgsrc vdsg 1k

* the sensor input follows the tap, so the run sits at mid-scale at every corner
esensor senbase 0 vos 0 1
vstep sensrc senbase 0.165
rsensor sensrc vsen 1k

* phase controls at vdda level
* each source carries its value at time zero as dc, so that the operating points below can alter it
vchg chgsrc 0 dc 0 pulse(0 {vdd} {start} {edge} {edge} {0.5m-edge} {frame})
vchgb chgbsrc 0 dc {vdd} pulse({vdd} 0 {start} {edge} {edge} {0.5m-edge} {frame})
vdis dissrc 0 dc 0 pulse(0 {vdd} {start+0.5m} {edge} {edge} {1.4m-edge} {frame})
vdisb disbsrc 0 dc {vdd} pulse({vdd} 0 {start+0.5m} {edge} {edge} {1.4m-edge} {frame})
vpre presrc 0 dc {vdd} pwl(0 {vdd} 20u {vdd} {20u+edge} 0)
vpreb prebsrc 0 dc 0 pwl(0 0 20u 0 {20u+edge} {vdd})
rchg chgsrc chg 1k
rchgb chgbsrc chgb 1k
rdis dissrc dis 1k
rdisb disbsrc disb 1k
rpre presrc pre 1k
rpreb prebsrc preb 1k

* blocks, tap code 3
xbias vdda 0 ibias bsen bdual bcdm pamtri_bias
xconverters vdda 0 vsen vos vdsg dis disb isenfol imulfol bsen bdual srcsen srcsen srcdual srcdual pamtri_converters
xctat vdda 0 ictat vdda vdda 0 vos pamtri_ctat
xcdm vdda 0 isen imul vr chg chgb dis disb pre preb cmp qout bcdm cp pamtri_cdm
vmsen isen isenfol 0
vmmul imul imulfol 0

* wire loads between blocks
xwireisen isen 0 cparasitic c=30f
xwireimul imul 0 cparasitic c=30f
xwirevos vos 0 cparasitic c=20f
xwiredis dis 0 cparasitic c=40f
xwiredisb disb 0 cparasitic c=40f
xwirebsen bsen 0 cparasitic c=30f
xwirebdual bdual 0 cparasitic c=30f
xwirebcdm bcdm 0 cparasitic c=30f

* next stages: down-shifter input on qout, an hv inverter on cmp
xloadqn qoutl qout 0 0 sg13_hv_nmos w=0.5u l=0.6u
xloadqp qoutl qout vddl vddl sg13_hv_pmos w=1u l=0.5u
xloadcn cmpl cmp 0 0 sg13_hv_nmos w=0.5u l=0.6u
xloadcp cmpl cmp vdda vdda sg13_hv_pmos w=1u l=0.5u

* cp hold for the operating points, open during the transient
vhold holdsrc 0 1.2
rhold holdsrc cp 1e15

* ideal currents: replicas of the converter resistor driven at the node voltages
eidealsen repsen 0 vsen 0 1
vmrepsen repsen repsen1 0
xrepsen1 repsen1 repsen2 0 rhigh w=3.5u l=94.2u
xrepsen2 repsen2 repsen3 0 rhigh w=3.5u l=94.2u
xrepsen3 repsen3 repsen4 0 rhigh w=3.5u l=94.2u
xrepsen4 repsen4 0 0 rhigh w=3.5u l=94.2u
eidealos repos 0 vos 0 1
vmrepos repos repos1 0
xrepos1 repos1 repos2 0 rhigh w=3.5u l=94.2u
xrepos2 repos2 repos3 0 rhigh w=3.5u l=94.2u
xrepos3 repos3 repos4 0 rhigh w=3.5u l=94.2u
xrepos4 repos4 0 0 rhigh w=3.5u l=94.2u
eidealdsg repdsg 0 vdsg 0 1
vmrepdsg repdsg repdsg1 0
xrepdsg1 repdsg1 repdsg2 0 rhigh w=3.5u l=94.2u
xrepdsg2 repdsg2 repdsg3 0 rhigh w=3.5u l=94.2u
xrepdsg3 repdsg3 repdsg4 0 rhigh w=3.5u l=94.2u
xrepdsg4 repdsg4 0 0 rhigh w=3.5u l=94.2u

* replica of cp on a 1 v/ms ramp, so its current in nA is its value in pF
vcapramp capramp 0 pwl(0 0.9 4.1m 5)
xcapreplica capramp 0 cap_cmim w=115.4u l=115.4u

.control
save v(cp) v(qout) v(dis) v(vsen) v(vos) v(vdsg) v(supply) v(imul) v(xcdm.dsgin) v(xcdm.discharge) i(vmsen) i(vmmul) i(vmrepsen) i(vmrepos) i(vmrepdsg) i(vcapramp) i(vhold)
* the comparator settles between large steps and trips up to a few mV late at a 10 us step,
* so the step is held at 2 us to keep the trip points of the two frames equal
tran 10u 4.1m 0 2u
meas tran vd find v(supply) at=50u
set supplyvalue = "$&vd"

* pulse of the second frame
let half = vd/2
meas tran tdis when v(dis)=$&half rise=1 td=2.2m
meas tran tfall when v(qout)=$&half fall=1 td=2.62m
let tpw = (tfall - tdis)*1e6

* expected pulse from the node averages
meas tran vsenavg avg v(vsen) from=2.1m to=2.6m
meas tran vosavg avg v(vos) from=2.1m to=2.6m
meas tran vdsgavg avg v(vdsg) from=2.6m to=$&tfall
let expected = 2*(vsenavg - vosavg)*500/vdsgavg
let err = (tpw - expected)/1000*100
echo "tpw_us = $&tpw"
echo "expected_us = $&expected"
echo "error_pct = $&err"

* cp slopes
meas tran capnow avg i(vcapramp) from=0.2m to=4m
let cpf = -capnow/1e3
let cppf = cpf*1e12
meas tran cpbefore find v(cp) at=2.095m
meas tran cpend find v(cp) at=4.095m
meas tran cpstart find v(cp) at=2.12m
meas tran cpa find v(cp) at=2.15m
meas tran cpb find v(cp) at=2.55m
meas tran cptop find v(cp) at=2.6m
let tlate = tfall - 20u
meas tran cpc find v(cp) at=2.65m
meas tran cpd find v(cp) at=$&tlate
let icharge_slope = cpf*(cpb - cpa)/0.4m*1e9
let idischarge_slope = cpf*(cpc - cpd)/(tlate - 2.65m)*1e9

* converter currents against their ideal values
meas tran isen find i(vmsen) at=2.4m
meas tran ios find i(vmmul) at=2.4m
meas tran idsg find i(vmmul) at=$&tlate
meas tran isenideal find i(vmrepsen) at=2.4m
meas tran iosideal find i(vmrepos) at=2.4m
meas tran idsgideal find i(vmrepdsg) at=$&tlate
let icharge_ideal = (isenideal - iosideal)/100*1e9
let idischarge_ideal = idsgideal/200*1e9
let isen_err = (isen/isenideal - 1)*100
let ios_err = (ios/iosideal - 1)*100
let idsg_err = (idsg/idsgideal - 1)*100
let diff_err = ((isen - ios)/(isenideal - iosideal) - 1)*100
let charge_slope_err = (icharge_slope/icharge_ideal - 1)*100
let discharge_slope_err = (idischarge_slope/idischarge_ideal - 1)*100
let cpmid = (cpstart + cptop)/2
set holdvalue = "$&cpmid"

* edge effects: charge beyond the mid-phase slope, and the pulse the slopes alone give
let charge_edge_mv = ((cptop - cpbefore) - icharge_slope*1e-9*0.5m/cpf)*1e3
let tpw_slopes = (cptop - cpend)*cpf/(idischarge_slope*1e-9)*1e6
echo "charge_edge_mv = $&charge_edge_mv"
echo "tpw_slopes_us = $&tpw_slopes"
echo "cp_before_v = $&cpbefore"
echo "cp_end_v = $&cpend"
echo "cp_pf = $&cppf"
echo "cp_start_v = $&cpstart"
echo "cp_top_v = $&cptop"
echo "isen_err_pct = $&isen_err"
echo "ios_err_pct = $&ios_err"
echo "idsg_err_pct = $&idsg_err"
echo "diff_err_pct = $&diff_err"
echo "icharge_ideal_na = $&icharge_ideal"
echo "idischarge_ideal_na = $&idischarge_ideal"
echo "icharge_slope_na = $&icharge_slope"
echo "idischarge_slope_na = $&idischarge_slope"
echo "charge_slope_err_pct = $&charge_slope_err"
echo "discharge_slope_err_pct = $&discharge_slope_err"

* charge phase held at mid swing
alter vhold dc = $holdvalue
alter rhold = 1
alter vpre dc = 0
alter vpreb dc = $supplyvalue
alter vchg dc = $supplyvalue
alter vchgb dc = 0
op
let icharge_op = i(vhold)*1e9
let isen_op = i(vmsen)
let ios_op = i(vmmul)
let ionly_op = ((isen_op - ios_op)/(i(vmrepsen) - i(vmrepos)) - 1)*100
let charge_op_err = (icharge_op/((isen_op - ios_op)/100*1e9) - 1)*100
let d1_op = @n.xcdm.xd1.nsg13_hv_pmos[ids]
let copysen_op = @n.xcdm.xcopysen.nsg13_hv_pmos[ids]
let copydsg_os_op = @n.xcdm.xcopydsg.nsg13_hv_pmos[ids]
let copysen_err = (copysen_op/d1_op - 1)*100
let copydsg_os_err = (copydsg_os_op/d1_op - 1)*100
let vsd_d1 = $supplyvalue - v(imul)
let vsd_copydsg = $supplyvalue - v(xcdm.dsgin)
echo "icharge_op_na = $&icharge_op"
echo "diff_op_err_pct = $&ionly_op"
echo "charge_mirror_err_pct = $&charge_op_err"
echo "copy_sen_err_pct = $&copysen_err"
echo "copy_dsg_at_os_err_pct = $&copydsg_os_err"
echo "d1_vsd_v = $&vsd_d1"
echo "copydsg_vsd_v = $&vsd_copydsg"

* discharge phase held at mid swing
* the latch is bistable in an operating point, so only the converter and the copy are read here
alter vchg dc = 0
alter vchgb dc = $supplyvalue
alter vdis dc = $supplyvalue
alter vdisb dc = 0
op
let idsg_op = i(vmmul)
let dsgonly_op = (idsg_op/i(vmrepdsg) - 1)*100
let d1_dsg = @n.xcdm.xd1.nsg13_hv_pmos[ids]
let copydsg_dsg = @n.xcdm.xcopydsg.nsg13_hv_pmos[ids]
let copydsg_err = (copydsg_dsg/d1_dsg - 1)*100
echo "idsg_op_err_pct = $&dsgonly_op"
echo "copy_dsg_err_pct = $&copydsg_err"
.endc
.end
