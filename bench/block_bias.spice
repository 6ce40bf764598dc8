bias network, output currents into the blocks' reference diodes

.options method=gear reltol=1e-4

* supplies
vsupply supply 0 {vdd}
rsupply supply vdda 1
ibias vdda ibias dc 1u

xbias vdda 0 ibias bsen bdual bcdm pamtri_bias

* reference diodes of the sensor and multiple-input converters and of the cdm
vmsen senload bsen 0
xdiodesen senload senload vdda vdda sg13_hv_pmos w=4u l=8u
vmdual dualload bdual 0
xdiodedual dualload dualload vdda vdda sg13_hv_pmos w=4u l=8u
vmcdm cdmload bcdm 0
xdiodecdm cdmload cdmload vdda vdda sg13_hv_pmos w=4u l=4u

* wire loads
xwirebsen bsen 0 cparasitic c=30f
xwirebdual bdual 0 cparasitic c=30f
xwirebcdm bcdm 0 cparasitic c=30f

.control
op
let sen_ua = 1e6*i(vmsen)
let dual_ua = 1e6*i(vmdual)
let cdm_ua = 1e6*i(vmcdm)
let ibias_v = v(ibias)
let sen_cascode_v = v(bsen) - v(xbias.nsen)
let sen_sink_v = v(xbias.nsen)
let cdm_cascode_v = v(bcdm) - v(xbias.ncdm)
echo "bsen_ua = $&sen_ua"
echo "bdual_ua = $&dual_ua"
echo "bcdm_ua = $&cdm_ua"
echo "ibias_v = $&ibias_v"
echo "sen_cascode_vds_v = $&sen_cascode_v"
echo "sen_sink_vds_v = $&sen_sink_v"
echo "cdm_cascode_vds_v = $&cdm_cascode_v"

* supply rejection over the analog range
let nominal = i(vmsen)
set nominal = "$&nominal"
alter vsupply dc=3.0
op
let low = i(vmsen)
set low = "$&low"
alter vsupply dc=3.6
op
let high = i(vmsen)
let bsen_supply_pct = 100*(high - $low)/$nominal
echo "bsen_supply_pct = $&bsen_supply_pct"
.endc
.end
