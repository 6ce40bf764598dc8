pamtri noise of the v-i loops and the comparator, input-referred, into the charge-discharge module
.include bench/tap.spice

* A configuration drops these copies of the cells that it lists and supplies its own.
.include spice/pamtri_bias.spice
.include spice/pamtri_ctat.spice
.include build/extracted/pamtri_cdm.merged.spice

* 10 fS from every node gives the CDM's held gates a DC solution
.options rshunt=1e14

* supplies, with noiseless bench sources and bias currents
vsup vsup 0 {vdd}
rsup vsup vdda 1
ibias vdda ibias dc 1u
ictat vdda ictat dc 1u
vref vr 0 dc 1.0
vsen vsen 0 dc 0.95
vdsg vdsg 0 dc 0.3

* phase controls, charge phase until the control block moves them
vsel sel 0 dc 0
vselb selb 0 dc {vdd}
vchg chg 0 dc {vdd}
vchgb chgb 0 dc 0
vpre pre 0 dc 0
vpreb preb 0 dc {vdd}

vdis dis 0 dc 0
vdisb disb 0 dc {vdd}

vtap0 tap0 0 dc {vdd*(tap_code - 2*floor(tap_code/2))}
vtap1 tap1 0 dc {vdd*(floor(tap_code/2) - 2*floor(tap_code/4))}
vtap2 tap2 0 dc {vdd*floor(tap_code/4)}

* blocks, loops closed
xbias vdda 0 ibias bsen bdual bcdm pamtri_bias
xconverters vdda 0 vsen vos vdsg sel selb isenvi imulvi bsen bdual srcsen srcsen srcmul srcmul pamtri_converters
xctat vdda 0 ictat tap0 tap1 tap2 vosctat pamtri_ctat
xcdm vdda 0 isen imul vr chg chgb dis disb pre preb cmp qout bcdm cp pamtri_cdm

* noise input on VOS, behind the CTAT, so that the offset loop's figure holds the CTAT's noise
vosin vos vosctat dc 0

* follower drains and Cp through noiseless current probes
* Cp is held between VR and the top of its swing, so that the charge mirror stays saturated.
vmsen isen isenvi dc 0
vmmul imul imulvi dc 0
vcp cp 0 dc 1.4
hsen sensed 0 vmsen 1e5
hmul mulsensed 0 vmmul 1e5
hcp cpsensed 0 vcp 1e7

* The discharge latch holds no state in a dc solution with DIS high and DISB low, so the
* discharge phase is read at VR, where its mirror's output goes while the latch is off. CHG
* stays high there, so the charge mirror's output goes to Cp and not to VR.
hvr vrsensed 0 vref 1e7

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* sensor input at mid-scale above this corner's VOS
op
let vd = v(vsup)
set vdv = "$&vd"
let half = vd/2
set half = "$&half"
let vsen_mid = v(vos) + 0.165
set vsen_mid = "$&vsen_mid"
alter vsen dc=$vsen_mid
op
let vos_v = v(vos)
echo "vos_v = $&vos_v"

* charge phase, spectra from 1 Hz because slower noise reads as drift
alter vsen ac=1
noise v(sensed) vsen dec 20 1 1g
setplot previous
wrdata sensor.txt inoise_spectrum onoise_spectrum
alter vsen ac=0

alter vosin ac=1
noise v(mulsensed) vosin dec 20 1 1g
setplot previous
wrdata offset.txt inoise_spectrum onoise_spectrum
noise v(vosctat) vosin dec 20 1 1g
setplot previous
wrdata ctat.txt onoise_spectrum
alter vosin ac=0

alter vsen ac=1
noise v(cpsensed) vsen dec 20 1 1g
setplot previous
wrdata charge.txt inoise_spectrum onoise_spectrum

* each device's share from 900 hz to 1.1 khz, to find the rhigh resistors' part
noise v(sensed) vsen lin 3 900 1.1k 1
print all > devices_1khz.txt
alter vsen ac=0

* discharge phase
alter vsel dc=$vdv
alter vselb dc=0
alter vdis dc=$vdv
alter vdisb dc=0
op
let cmp_v = v(cmp)
echo "cmp_discharge_v = $&cmp_v"

alter vdsg ac=1
noise v(mulsensed) vdsg dec 20 1 1g
setplot previous
wrdata discharge_loop.txt inoise_spectrum onoise_spectrum
noise v(vrsensed) vdsg dec 20 1 1g
setplot previous
wrdata discharge.txt inoise_spectrum onoise_spectrum
alter vdsg ac=0

* comparator trip, Cp falling and rising
dc vcp 1.02 0.98 -20u
meas dc trip_fall_v when v(cmp)=$half fall=1
set trip_fall = "$&trip_fall_v"
dc vcp 0.98 1.02 20u
meas dc trip_rise_v when v(cmp)=$half rise=1
let hysteresis_mv = (trip_rise_v - $trip_fall)*1e3
echo "hysteresis_mv = $&hysteresis_mv"

* The first stage is bistable between the two trips, where the op can fall either way. The
* comparator is taken 1 mV above the rising trip, on the state it holds before it trips. Its
* noise is read across the first stage, whose band is wider than the second stage's, so the
* rms errs high.
let cp_high = trip_rise_v + 1m
set cp_high = "$&cp_high"
alter vcp dc=$cp_high
op
let idsg_na = abs(i(vref))*1e9
echo "discharge_na = $&idsg_na"
set idsg_na = "$&idsg_na"
alter vcp ac=1
noise v(xcdm.xcomparator_left,xcdm.xcomparator_right) vcp dec 20 1 1g
setplot previous
wrdata comparator.txt inoise_spectrum onoise_spectrum

* Cp from its admittance, for the discharge slope
ac lin 1 1k 1k
let cp_pf = abs(imag(i(vcp)))/(2*pi*1k)*1e12
echo "cp_pf = $&cp_pf"
let slope = $idsg_na/cp_pf
echo "slope_mv_per_us = $&slope"
echo "slope_mv_per_us = $&slope" > slope.txt
.endc
.end
