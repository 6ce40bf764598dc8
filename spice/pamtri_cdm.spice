.include pamtri_comparator.spice

.subckt pamtri_cdm VDDA VSSA ISEN IMUL VR CHG CHGB DIS DISB PRE PREB CMP QOUT_HV BIAS CP

* bias reference and cascode gates
* w/l of 1 keeps the tail mirrors out of strong inversion
xreference BIAS BIAS VDDA VDDA sg13_hv_pmos w=4u l=4u
* half the reference current for each cascode bias branch
xbiasp casn BIAS VDDA VDDA sg13_hv_pmos w=2u l=4u
* sized for about 0.2 v across the discharge units at every corner
xcasndiode casn casn VSSA VSSA sg13_hv_nmos w=1u l=4u
xbiasn casp casn VSSA VSSA sg13_hv_nmos w=1u l=4u
* sized for about 0.2 v across the charge units at every corner
xcaspdiode casp casp VDDA VDDA sg13_hv_pmos w=2u l=4u

* imul steering
* The follower's current goes to the offset diode while MS2 is low and to the discharge
* diode while it is high. Each diode holds its gate while the other one is fed, so the
* charge and discharge mirrors see no step at the MS2 edges and need not settle.
* Both paths conduct while DIS and DISB overlap, so IMUL is never left floating.
* The hold switches go from the gates to IMUL, not to the drains. A held diode's drain
* rises to VDDA, where an open switch would sit at VSG = 0, while at IMUL its gate is
* about 0.9 v above both ends.
* wide input switches for a small drop at 5 ua, minimum hold switches for little injected
* charge
xinoffset offsetdrain holdoffset IMUL VDDA sg13_hv_pmos w=2u l=0.5u
xholdoffset offsetgate holdoffset IMUL VDDA sg13_hv_pmos w=0.3u l=0.5u
xindsg dsgdrain holddsg IMUL VDDA sg13_hv_pmos w=2u l=0.5u
xholddsg dsggate holddsg IMUL VDDA sg13_hv_pmos w=0.3u l=0.5u

* offset diode and its copy into isen
* 2400 um2 on each side for 0.09 % sigma of the copy into isen, which counts 2.7 times at
* mid-scale; w/l of 3 keeps the saturation voltage of the earlier 30 um / 10 um
xd1 offsetdrain offsetgate VDDA VDDA sg13_hv_pmos w=8.5u l=28u m=10
xcopysen ISEN offsetgate VDDA VDDA sg13_hv_pmos w=8.5u l=28u m=10

* discharge diode and its copy into dsgin, 10:1, so 200:1 is made in two stages
* 20 fingers of half width round a copy of two, all of one size, for the ratio's centroid
xd4 dsgdrain dsggate VDDA VDDA sg13_hv_pmos w=4.25u l=28u m=20
xcopydsg dsgin copygate VDDA VDDA sg13_hv_pmos w=4.25u l=28u m=2

* copy gate held apart
* A held diode leaves saturation as its drain rises to VDDA, and its gate follows its
* channel by about 60 mv until the drain comes back. The copy keeps its own gate
* through that time, so the slow discharge mirror below never sees the swing.
xpassdsg copygate holddsg dsggate VDDA sg13_hv_pmos w=0.3u l=0.5u

* hold controls
* holdoffset = dis and not disb, holddsg = disb and not dis, so both are low in the overlap
xdisbarn disbar DIS VSSA VSSA sg13_hv_nmos w=0.5u l=0.6u
xdisbarp disbar DIS VDDA VDDA sg13_hv_pmos w=1u l=0.5u
xdisbbarn disbbar DISB VSSA VSSA sg13_hv_nmos w=0.5u l=0.6u
xdisbbarp disbbar DISB VDDA VDDA sg13_hv_pmos w=1u l=0.5u
xholdoffsetn1 holdoffset disbar VSSA VSSA sg13_hv_nmos w=0.5u l=0.6u
xholdoffsetn2 holdoffset DISB VSSA VSSA sg13_hv_nmos w=0.5u l=0.6u
xholdoffsetp1 holdoffsetmid DISB VDDA VDDA sg13_hv_pmos w=1u l=0.5u
xholdoffsetp2 holdoffset disbar holdoffsetmid VDDA sg13_hv_pmos w=1u l=0.5u
xholddsgn1 holddsg disbbar VSSA VSSA sg13_hv_nmos w=0.5u l=0.6u
xholddsgn2 holddsg DIS VSSA VSSA sg13_hv_nmos w=0.5u l=0.6u
xholddsgp1 holddsgmid DIS VDDA VDDA sg13_hv_pmos w=1u l=0.5u
xholddsgp2 holddsg disbbar holddsgmid VDDA sg13_hv_pmos w=1u l=0.5u

* charge mirror, 100:1
* w/l of 1/60 as before, so vsg and the isen headroom stay; 1.5 um against the 3 nm width
* spread and 135 um2 a unit give 0.4 % sigma of the ratio
xd2 chgtop ISEN VDDA VDDA sg13_hv_pmos w=1.5u l=90u m=100
* short wide cascodes leave the units saturated at 6.5 uA, so isen stays above 1.6 v
xd2cas ISEN casp chgtop VDDA sg13_hv_pmos w=2u l=2u m=100
xchgunit chgmid ISEN VDDA VDDA sg13_hv_pmos w=1.5u l=90u m=1
xchgcas chgout casp chgmid VDDA sg13_hv_pmos w=2u l=2u m=1

* discharge mirror, 20:1 from imul/10
* w/l of 1/100 lifts the 10 nA units out of weak inversion, for 0.9 % sigma of the ratio
* against 2.8 % with the earlier 1 um / 20 um units
xd3 dsgbot dsgin VSSA VSSA sg13_hv_nmos w=1u l=100u m=20
xd3cas dsgin casn dsgbot VSSA sg13_hv_nmos w=1u l=5u m=20
xdsgunit dsgmid dsgin VSSA VSSA sg13_hv_nmos w=1u l=100u m=1
xdsgcas dsgout casn dsgmid VSSA sg13_hv_nmos w=1u l=5u m=1

* sampling capacitor
* 13320 um2 at 1.5 fF/um2 for 20 pF, in four plates because a mim may be at most 5625 um2
xcp CP VSSA cap_cmim w=57.7u l=57.7u m=4

* steering and precharge gates
* minimum width keeps junction leakage and charge injection on cp small, long channels for the hv gate rating
xchgonn CP charge chgout VSSA sg13_hv_nmos w=0.3u l=0.6u
xchgonp CP chargeb chgout VDDA sg13_hv_pmos w=0.3u l=0.5u
xchgoffn VR chargeb chgout VSSA sg13_hv_nmos w=0.3u l=0.6u
xchgoffp VR charge chgout VDDA sg13_hv_pmos w=0.3u l=0.5u
xdsgonn CP discharge dsgout VSSA sg13_hv_nmos w=0.3u l=0.6u
xdsgonp CP dischargeb dsgout VDDA sg13_hv_pmos w=0.3u l=0.5u
xdsgoffn VR dischargeb dsgout VSSA sg13_hv_nmos w=0.3u l=0.6u
xdsgoffp VR discharge dsgout VDDA sg13_hv_pmos w=0.3u l=0.5u
xpren CP PRE VR VSSA sg13_hv_nmos w=0.3u l=0.6u
xprep CP PREB VR VDDA sg13_hv_pmos w=0.3u l=0.5u

* charge enable
* cp is charged only while chg is high and chgb is low, because the shifters hold both high
* for about 15 ns at each edge and both charge gates closed would short cp to vr
* all gates: long channels for the hv gate rating
xchgbarn chgbar CHG VSSA VSSA sg13_hv_nmos w=0.5u l=0.6u
xchgbarp chgbar CHG VDDA VDDA sg13_hv_pmos w=1u l=0.5u
xenablen1 charge CHGB VSSA VSSA sg13_hv_nmos w=0.5u l=0.6u
xenablen2 charge chgbar VSSA VSSA sg13_hv_nmos w=0.5u l=0.6u
xenablep1 enablemid CHGB VDDA VDDA sg13_hv_pmos w=1u l=0.5u
xenablep2 charge chgbar enablemid VDDA sg13_hv_pmos w=1u l=0.5u
xchargebn chargeb charge VSSA VSSA sg13_hv_nmos w=0.5u l=0.6u
xchargebp chargeb charge VDDA VDDA sg13_hv_pmos w=1u l=0.5u

* comparator against vr
xcomparator VDDA VSSA CP VR CMP BIAS pamtri_comparator

* discharge latch
* armed is set while dis is low and cleared by the first cmp fall while dis is high, so cmp chatter after the trip cannot set it again
* all gates: long channels for the hv gate rating
xresetn1 reset DISB VSSA VSSA sg13_hv_nmos w=0.5u l=0.6u
xresetn2 reset CMP VSSA VSSA sg13_hv_nmos w=0.5u l=0.6u
xresetp1 resetmid DISB VDDA VDDA sg13_hv_pmos w=1u l=0.5u
xresetp2 reset CMP resetmid VDDA sg13_hv_pmos w=1u l=0.5u

xarmedn1 armed reset VSSA VSSA sg13_hv_nmos w=0.5u l=0.6u
xarmedn2 armed armedb VSSA VSSA sg13_hv_nmos w=0.5u l=0.6u
xarmedp1 armedmid reset VDDA VDDA sg13_hv_pmos w=1u l=0.5u
xarmedp2 armed armedb armedmid VDDA sg13_hv_pmos w=1u l=0.5u

xarmedbn1 armedb DISB VSSA VSSA sg13_hv_nmos w=0.5u l=0.6u
xarmedbn2 armedb armed VSSA VSSA sg13_hv_nmos w=0.5u l=0.6u
xarmedbp1 armedbmid DISB VDDA VDDA sg13_hv_pmos w=1u l=0.5u
xarmedbp2 armedb armed armedbmid VDDA sg13_hv_pmos w=1u l=0.5u

* dischargeb = not (dis and armed and cmp)
xgaten1 dischargeb DIS gatemid1 VSSA sg13_hv_nmos w=1u l=0.6u
xgaten2 gatemid1 armed gatemid2 VSSA sg13_hv_nmos w=1u l=0.6u
xgaten3 gatemid2 CMP VSSA VSSA sg13_hv_nmos w=1u l=0.6u
xgatep1 dischargeb DIS VDDA VDDA sg13_hv_pmos w=0.5u l=0.5u
xgatep2 dischargeb armed VDDA VDDA sg13_hv_pmos w=0.5u l=0.5u
xgatep3 dischargeb CMP VDDA VDDA sg13_hv_pmos w=0.5u l=0.5u

xdriven discharge dischargeb VSSA VSSA sg13_hv_nmos w=1u l=0.6u
xdrivep discharge dischargeb VDDA VDDA sg13_hv_pmos w=2u l=0.5u
xoutn QOUT_HV dischargeb VSSA VSSA sg13_hv_nmos w=1u l=0.6u
xoutp QOUT_HV dischargeb VDDA VDDA sg13_hv_pmos w=2u l=0.5u

.ends pamtri_cdm
