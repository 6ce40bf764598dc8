charge-discharge module, mirror ratios and copies of imul at dc

.options reltol=1e-7 abstol=1e-15
* 10 fS from every node gives the CDM's held gates a DC solution
.options rshunt=1e14

* supplies, cp held at the middle of its swing at tt
vsupply vdda 0 {vdd}
vground vssa 0 0
vref vr 0 1.0
vcp cp 0 1.25
ibias bias 0 1u

* follower drains of the two v-i converters
isensor isen 0 6.333u
imultiple imul 0 5.333u
* A dc path for IMUL while its source is off, which the op needs to converge. At 1 Tohm
* the copy into ISEN stays under 4 pA.
rmultiple imul 0 1e12

* phase controls at vdda level, charge first
vchg chg 0 {vdd}
vchgb chgb 0 0
vdis dis 0 0
vdisb disb 0 {vdd}
vpre pre 0 0
vpreb preb 0 {vdd}

xcdm vdda vssa isen imul vr chg chgb dis disb pre preb cmp qout bias cp pamtri_cdm

.control
* Each op starts a new plot, so every current is kept in a variable. The charge ratio is
* read with imul off, where D2 carries exactly idiff, and the copy into ISEN from the
* charge current at the working point. The copy into D3 (imul/10) is the step of the VSSA
* current as imul turns on, less the discharge output.
op
let supply = v(vdda)
set supply = $&supply

alter imultiple dc=0
alter isensor dc=1e-6
op
let charge_alone = i(vcp)
set charge_alone = $&charge_alone
print i(vcp) v(isen) v(imul) v(xcdm.chgout) v(xcdm.charge)

alter imultiple dc=5.333e-6
alter isensor dc=6.333e-6
op
let charge_working = i(vcp)
set charge_working = $&charge_working

* The discharge latch holds no state in a DC solution with DIS high and DISB low, and with
* both high the two IMUL diodes share the current. The discharge output is therefore read
* at VR, where it goes while the latch is off, and CHG stays high, so the charge output
* goes to Cp and not to VR.
alter vdis dc=$supply
alter vdisb dc=0
alter imultiple dc=2e-6
op
let discharge_working = -i(vref)
let ground_working = i(vground)
set discharge_working = $&discharge_working
set ground_working = $&ground_working
print v(xcdm.armed) v(xcdm.armedb) v(cmp) v(xcdm.discharge) v(xcdm.dischargeb) v(xcdm.reset) v(xcdm.dsgin) v(xcdm.dsgout)
print i(vcp) i(vground) i(vref)

alter imultiple dc=0
op
let ground_alone = i(vground)
set ground_alone = $&ground_alone

* relative errors of each mirror and copy
let idiff = 1e-6
let ioffset = 5.333e-6
let idischarge = 2e-6
let reading = idiff / idischarge
let charge_gain = $charge_alone / idiff
let copy_isen = (ioffset + idiff - $charge_working / charge_gain) / ioffset
let copy_d3 = 10 * ($ground_working - $ground_alone - $discharge_working) / idischarge
let ratio_discharge = 200 * $discharge_working / (copy_d3 * idischarge)
let error_fs = 100 * reading * ((100 * $charge_working / idiff) / (200 * $discharge_working / idischarge) - 1)

let copy_isen_pct = 100 * (copy_isen - 1)
let ratio_charge_pct = 100 * (100 * charge_gain - 1)
let copy_d3_pct = 100 * (copy_d3 - 1)
let ratio_discharge_pct = 100 * (ratio_discharge - 1)

* each as a Tpw error at the bench's mid-scale, in % of full scale
let copy_isen_fs = -copy_isen_pct * ioffset / idiff * reading
let ratio_charge_fs = ratio_charge_pct * reading
let copy_d3_fs = -copy_d3_pct * reading
let ratio_discharge_fs = -ratio_discharge_pct * reading
let sum_fs = copy_isen_fs + ratio_charge_fs + copy_d3_fs + ratio_discharge_fs

echo "copy_isen_pct = $&copy_isen_pct"
echo "ratio_charge_pct = $&ratio_charge_pct"
echo "copy_d3_pct = $&copy_d3_pct"
echo "ratio_discharge_pct = $&ratio_discharge_pct"
echo "copy_isen_fs_pct = $&copy_isen_fs"
echo "ratio_charge_fs_pct = $&ratio_charge_fs"
echo "copy_d3_fs_pct = $&copy_d3_fs"
echo "ratio_discharge_fs_pct = $&ratio_discharge_fs"
echo "sum_fs_pct = $&sum_fs"
echo "error_fs_pct = $&error_fs"
.endc
.end
