Pamtri power-up from zero with the sensor near full scale
.include bench/pulse.spice
.include bench/sources.spice

* tools/power_up_runs.tcl sets the tap code and the temperature of each run
.param temperature=27

* The reference electrode ramps in with the supplies to about 300 mV above VOS, and no trim
* run precedes it. VOS scales with the string, 28.57 mV a step at 27 C and tt and 3.41 per
* mille a kelvin less, and vre_mid puts the sensor 165 mV above tap 3 at every temperature.
.param tap_step={28.57m*(1 - 3.41m*(temperature - 27))}
.param vre_full={vre_mid + 0.135 - (3 - tap_code)*tap_step}
vdda_src vdda_in 0 pwl(0 0 {up} 0 {up + ramp} {vdd})
xisfet vre vsen isfet ph={ph}
rre vre_in vre 1k
vre_src vre_in 0 pwl(0 0 {up} 0 {up + ramp} {vre_full})

.control
save v(vos) v(vsen) v(vssa) v(xtop.src_sensor) v(xtop.src_dual)
tran 1u 95u

* settled band over the last 20 us, before the first SW edge
let early = time lt 75u
let vos = v(vos) - v(vssa)
let sensor = v(vsen) - v(vos)
let follower_sensor = v(xtop.src_sensor) - v(vssa)
let follower_dual = v(xtop.src_dual) - v(vssa)
let vos_band_mv = 1e3*(vecmax(vos - 9*early) + vecmax(-vos - 9*early))
let sensor_band_mv = 1e3*(vecmax(follower_sensor - 9*early) + vecmax(-follower_sensor - 9*early))
let dual_band_mv = 1e3*(vecmax(follower_dual - 9*early) + vecmax(-follower_dual - 9*early))
let last = length(time) - 1
let vos_v = vos[last]
let sensor_mv = 1e3*sensor[last]
echo "vos_v = $&vos_v"
echo "sensor_mv = $&sensor_mv"
echo "vos_band_mv = $&vos_band_mv"
echo "sensor_follower_band_mv = $&sensor_band_mv"
echo "dual_follower_band_mv = $&dual_band_mv"
.endc
.end
