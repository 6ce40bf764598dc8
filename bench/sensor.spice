* the reference electrode gets the trim found by bench/pulse_run.spice, ramped in from
* 62 to 72 us, before the first frame
xisfet vre vsen isfet ph={ph}
rre vre_in vre 1k
vre_src vre_base 0 pwl(0 0 {up} 0 {up + ramp} {vre_mid})
etrim vre_in vre_base trim_profile 0 0
vtrim_profile trim_profile 0 pwl(0 0 62u 0 72u 1)
