Pamtri model parameters, V-I converters into the charge-discharge module
.include bench/defaults.spice

* vos_level is the tap's offset voltage at this corner, found by the CTAT run before
.param vos_level=0.786

vdda_src vdda_in 0 {vdd}
rvdda vdda_in vdda 1
cvdda_pad vdda 0 10p
ibias_src vdda ibias {ibias}
vr_src vr_in 0 {vr}
rvr vr_in vr 1k

* inputs; VOS comes through the tap's source resistance
vsen_src vsen_in 0 {vos_level + 0.165}
rsen vsen_in vsen 1k
vos_src vos_in 0 {vos_level}
ros vos_in vos 450k
vdsg_src vdsg_in 0 {vdsg}
rdsg vdsg_in vdsg 1k

* phase controls at VDDA levels, charge on, Cp held mid-swing; the select of the
* multiple-input converter has its own sources
* DIS and DISB are both high, as in the overlap of the shifters' edges, so both of the
* module's IMUL diodes conduct and none of its gates is held. A held gate has no DC
* solution, and with the same gates held at their sampled level the currents agree to
* 3e-5.
vsel sel 0 0
vselb selb 0 {vdd}
vchg chg 0 {vdd}
vchgb chgb 0 0
vdis dis 0 {vdd}
vdisb disb 0 {vdd}
vpre pre 0 0
vpreb preb 0 {vdd}
vcp cp 0 {vr + 0.25}

xbias vdda 0 ibias bsen bdual bcdm pamtri_bias
xconverters vdda 0 vsen vos vdsg sel selb isen_out imul_out bsen bdual src_sensor src_sensor src_dual src_dual pamtri_converters

* converter currents, each into its own input of the module
vmeter_sensor isen isen_out 0
vmeter_dual imul imul_out 0
xcdm vdda 0 isen imul vr chg chgb dis disb pre preb cmp qout bcdm cp pamtri_cdm

.control
op
let high = v(vdda_in)
set high = $&high

* sensor over 30 to 300 mV above the offset voltage
foreach step 0 1 2 3 4
  let input = v(vos_in) + 0.03 + 0.0675*$step
  alter vsen_src dc=$&input
  op
  let volts = v(vsen)
  let amps = i(vmeter_sensor)
  echo "sensor_v_$step = $&volts"
  echo "sensor_a_$step = $&amps"
end

* offset input over the offset voltage from 0 to 70 C
let level = v(vos_in)
set level = $&level
foreach step 0 1 2 3 4
  let input = $level - 0.1 + 0.05*$step
  alter vos_src dc=$&input
  op
  let volts = v(vos)
  let amps = i(vmeter_dual)
  echo "offset_v_$step = $&volts"
  echo "offset_a_$step = $&amps"
end
alter vos_src dc=$level

* discharge input with MS2 high
alter vsel dc=$high
alter vselb dc=0
foreach step 0 1 2
  let input = 0.28 + 0.02*$step
  alter vdsg_src dc=$&input
  op
  let volts = v(vdsg)
  let amps = i(vmeter_dual)
  echo "discharge_v_$step = $&volts"
  echo "discharge_a_$step = $&amps"
end
.endc
.end
