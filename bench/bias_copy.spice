bias block copies of IBIAS, each output held at the voltage of its load

.options method=gear reltol=1e-4
.param ibias_a=1u

* supplies and bias current
vsupply supply 0 {vdd}
rsupply supply vdda 1
ibias vdda ibias dc {ibias_a}

xbias vdda 0 ibias bsen bdual bcdm pamtri_bias

* copies of the loads, the converters' bias mirror diodes and the cdm reference, each at
* the nominal current, set the voltage that each output is held at
xsenload senload senload vdda vdda sg13_hv_pmos w=4u l=8u
isenload senload 0 {ibias_a}
xdualload dualload dualload vdda vdda sg13_hv_pmos w=4u l=8u
idualload dualload 0 {ibias_a}
xcdmload cdmload cdmload vdda vdda sg13_hv_pmos w=4u l=4u
icdmload cdmload 0 {ibias_a}

* outputs held
esen senhold 0 senload 0 1
vmsen senhold bsen 0
edual dualhold 0 dualload 0 1
vmdual dualhold bdual 0
ecdm cdmhold 0 cdmload 0 1
vmcdm cdmhold bcdm 0

.control
op
let reference = @ibias[dc]
let sen_pct = 100*abs(i(vmsen)/reference - 1)
let dual_pct = 100*abs(i(vmdual)/reference - 1)
let cdm_pct = 100*abs(i(vmcdm)/reference - 1)
let worst = sen_pct
if dual_pct > worst
  let worst = dual_pct
end
if cdm_pct > worst
  let worst = cdm_pct
end

let sen_ua = 1e6*i(vmsen)
let dual_ua = 1e6*i(vmdual)
let cdm_ua = 1e6*i(vmcdm)
let sen_v = v(bsen)
let dual_v = v(bdual)
let cdm_v = v(bcdm)
echo "bsen_ua = $&sen_ua"
echo "bdual_ua = $&dual_ua"
echo "bcdm_ua = $&cdm_ua"
echo "bsen_v = $&sen_v"
echo "bdual_v = $&dual_v"
echo "bcdm_v = $&cdm_v"
echo "copy_error_pct = $&worst"
.endc
.end
