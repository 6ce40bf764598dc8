pamtri v-i converters and bias, dc currents and select steps

.options method=gear reltol=1e-4

* supplies
vsup vsup 0 {vdd}
rsup vsup vdda 1
vload vload 0 {vdd}
rload vload vddl 1
ibias vdda ibias dc 1u

* inputs
vsen vsen0 0 dc 0.95
rsen vsen0 vsen 1k
vos vos0 0 dc 0.80
ros vos0 vos 450k
vdsg vdsg0 0 dc 0.3
rdsg vdsg0 vdsg 1k
vsel sel0 0 dc 0 pulse(0 {vdd} 0 50n 50n 20u 40u)
rsel sel0 sel 100
vselb selb0 0 dc {vdd} pulse({vdd} 0 0 50n 50n 20u 40u)
rselb selb0 selb 100

* blocks
xbias vdda 0 ibias bsen bdual bcdm pamtri_bias
xconverters vdda 0 vsen vos vdsg sel selb isen imul bsen bdual srcsen srcsen srcmul srcmul pamtri_converters

* next stages
vmsen vddl isena dc 0
xdsen isen isen isena vddl sg13_hv_pmos w=40u l=8u
vmmul vddl imula dc 0
xdmul imul imul imula vddl sg13_hv_pmos w=40u l=8u
xcopy copy imul vddl vddl sg13_hv_pmos w=40u l=8u
xdump copy copy 0 0 sg13_hv_nmos w=10u l=4u
xcdmb bcdm bcdm vddl vddl sg13_hv_pmos w=4u l=8u

.control
save v(vsup) v(xconverters.sen_gate) v(vsen) v(vos) v(vdsg) v(srcsen) v(srcmul) i(vmsen) i(vmmul) i(vsup)

* dc, offset input selected
op
let vd = v(vsup)
set vdv = "$&vd"
let isen_ua = i(vmsen)*1e6
let ios_ua = i(vmmul)*1e6
let idd_ua = -i(vsup)*1e6
let err_sen = 100*(isen_ua/(0.95/0.15) - 1)
let err_os = 100*(ios_ua/(0.80/0.15) - 1)
echo "isen_ua = $&isen_ua"
echo "isen_err_pct = $&err_sen"
echo "imul_os_ua = $&ios_ua"
echo "imul_os_err_pct = $&err_os"

* loop errors, input referred
let sen_offset_mv = (v(srcsen) - v(vsen))*1e3
let os_offset_mv = (v(srcmul) - v(vos))*1e3
let os_load_uv = (0.80 - v(vos))*1e6
echo "sen_offset_mv = $&sen_offset_mv"
echo "os_offset_mv = $&os_offset_mv"
echo "os_load_uv = $&os_load_uv"
echo "idd_ua = $&idd_ua"

alter vsel dc=$vdv
alter vselb dc=0
op
let idsg_ua = i(vmmul)*1e6
let err_dsg = 100*(idsg_ua/(0.3/0.15) - 1)
let dsg_offset_mv = (v(srcmul) - v(vdsg))*1e3
echo "imul_dsg_ua = $&idsg_ua"
echo "imul_dsg_err_pct = $&err_dsg"
echo "dsg_offset_mv = $&dsg_offset_mv"

* top of the input range
alter vsen dc=1.27
op
let sen_top_offset_mv = (v(srcsen) - v(vsen))*1e3
let gate_headroom_v = v(vsup) - v(xconverters.sen_gate)
echo "sen_top_offset_mv = $&sen_top_offset_mv"
echo "gate_headroom_v = $&gate_headroom_v"
alter vsen dc=0.95

* select steps: dsg until 20 us, os until 40 us, dsg again
tran 20n 60u
meas tran vos_end find v(srcmul) at=39.9u
let settle_err = abs(v(srcmul) - vos_end)
meas tran t_settle when settle_err=1e-4 cross=last from=20u to=39.9u
let settle_us = (t_settle - 20u)*1e6
echo "settle_us = $&settle_us"
meas tran idsg_end find i(vmmul) at=59.9u
meas tran qstep integ i(vmmul) from=40u to=59.9u
let step_us = (qstep/idsg_end - 19.9u)*1e6
echo "sel_step_us = $&step_us"
.endc
.end
