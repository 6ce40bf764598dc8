* The run stops at 60 us, when VOS and VSEN have settled after power-up, and the sensor
* bias is trimmed to 165 mV (mid-scale) above this run's own VOS. A command bench that
* holds one bias over several runs sets fixed_trim, and trim_only ends the run there. A
* bench that sets supply_columns also writes PRE_HV and both supplies.
save v(xtop.chg) v(xtop.dis) v(cmp) v(qout) v(vsen) v(vos) v(vdsg) v(vssa) v(valid)
if $?supply_columns
  save v(xtop.pre_hv) v(vdda) v(vddl) v(vssl)
end
stop when time > 60u
tran 1u $stop_time
let last = length(time) - 1
let sensor_trim = v(vos)[last] + 0.165 - v(vsen)[last]
if $?fixed_trim
  let sensor_trim = $fixed_trim
end
let sensor_trim_mv = sensor_trim * 1e3
echo "sensor_trim_mv = $&sensor_trim_mv"

if $?trim_only
  echo "trim run ends at 60 us"
else
  alter etrim gain = $&sensor_trim
  delete all
  resume

  let ms1 = v(xtop.chg)
  let ms2 = v(xtop.dis)
  let cmp = v(cmp)
  let qout = v(qout)
  let vsen = v(vsen) - v(vssa)
  let vos = v(vos) - v(vssa)
  let vdsg = v(vdsg) - v(vssa)
  let valid = v(valid)
  set wr_singlescale
  set wr_vecnames
  if $?supply_columns
    let pre = v(xtop.pre_hv)
    let vdda = v(vdda) - v(vssa)
    let vddl = v(vddl) - v(vssl)
    wrdata wave.txt ms1 ms2 cmp qout vsen vos vdsg valid pre vdda vddl
  else
    wrdata wave.txt ms1 ms2 cmp qout vsen vos vdsg valid
  end
end
