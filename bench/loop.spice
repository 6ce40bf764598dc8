pamtri v-i loop gain into the charge-discharge module, broken at the follower source into the feedback gate
.include bench/tap.spice

* A configuration drops these copies of the cells that it lists and supplies its own. The
* converters' configuration lists only the converters, so it simulates the bias and the CTAT
* from their schematics and the drawn CDM from its merged extraction.
.include spice/pamtri_bias.spice
.include spice/pamtri_ctat.spice
.include build/extracted/pamtri_cdm.merged.spice

* supplies
vsup vsup 0 {vdd}
rsup vsup vdda 1
ibias vdda ibias dc 1u
ictat vdda ictat dc 1u
vref refsrc 0 dc 1.0
rref refsrc vr 1k

* inputs; the sensor input is set from this corner's own VOS in the control block
vsen vsen0 0 dc 0.8
rsen vsen0 vsen 1k
vdsg vdsg0 0 dc 0.3
rdsg vdsg0 vdsg 1k

* phase controls at vdda level, in the charge phase until the control block moves them
vsel sel0 0 dc 0
rsel sel0 sel 100
vselb selb0 0 dc {vdd}
rselb selb0 selb 100
vchg chg0 0 dc {vdd}
rchg chg0 chg 100
vchgb chgb0 0 dc 0
rchgb chgb0 chgb 100
vpre pre 0 dc 0
vpreb preb 0 dc {vdd}

* Cp held between VR and the top of its swing, so that the charge mirror stays saturated
vcp cpsrc 0 dc 1.4
rcp cpsrc cp 1k

* slope tap, held code unless the control block moves it
vtap0 tap0 0 dc {vdd*(tap_code - 2*floor(tap_code/2))}
vtap1 tap1 0 dc {vdd*(floor(tap_code/2) - 2*floor(tap_code/4))}
vtap2 tap2 0 dc {vdd*floor(tap_code/4)}

* blocks
xbias vdda 0 ibias bsen bdual bcdm pamtri_bias
xconverters vdda 0 vsen vos vdsg sel selb isen imul bsen bdual srcsen fbsen srcmul fbmul pamtri_converters
xctat vdda 0 ictat tap0 tap1 tap2 vos pamtri_ctat
* The CDM's DIS and DISB are both high, as in the overlap of the shifters' edges, so both
* of its IMUL diodes conduct and none of its gates is held, which a DC solution cannot
* settle. With the held gates settled by 10 fS a node instead, the margins at tt were the
* same to 0.015 degrees, but at slow_cold no operating point was found.
vdis dis 0 dc {vdd}
vdisb disb 0 dc {vdd}
xcdm vdda 0 isen imul vr chg chgb dis disb pre preb cmp qout bcdm cp pamtri_cdm

* loop breaks, dc closed through the inductor
* The test source drives only a gate, so 1 uF is enough. With 1 F the AC solution of the
* extracted converters was ill-conditioned, and the loop gain scattered by several dB from
* point to point above 200 kHz.
lsen srcsen fbsen 1k
csen fbsen acsen 1u
vacsen acsen 0 dc 0 ac 1
lmul srcmul fbmul 1k
cmul fbmul acmul 1u
vacmul acmul 0 dc 0 ac 1

.control
save v(vsup) v(vos) v(srcsen) v(fbsen) v(srcmul) v(fbmul)
op
let vd = v(vsup)
set vdv = "$&vd"

* worst phase margin of each loop (1 sensor, 2 offset, 3 discharge)
* a loop that never crosses unity in some case leaves its figure unprinted
set pm1 = 1000
set pm2 = 1000
set pm3 = 1000
set miss1 = 0
set miss2 = 0
set miss3 = 0

* Cases: the sensor at 30 and 300 mV above this corner's VOS with the held tap, the
* multiple-input loop on the held tap and on the lowest and highest taps, then on Vdsg.
let vos_held = v(vos)
let vsen_low = vos_held + 0.03
let vsen_high = vos_held + 0.3
echo "vos_held_v = $&vos_held"
set vsen_low = "$&vsen_low"
set vsen_high = "$&vsen_high"
alter vsen dc=$vsen_low

foreach case 1 2 3 4 5
  if $case = 2
    alter vsen dc=$vsen_high
  end
  if $case = 3
    alter vtap0 dc=0
    alter vtap1 dc=0
    alter vtap2 dc=0
  end
  if $case = 4
    alter vtap0 dc=$vdv
    alter vtap1 dc=$vdv
    alter vtap2 dc=$vdv
  end
  if $case = 5
    alter vsel dc=$vdv
    alter vselb dc=0
    alter vchg dc=0
    alter vchgb dc=$vdv
  end
  op
  let vos_case = v(vos)
  if $case = 3
    echo "vos_lowest_tap_v = $&vos_case"
  end
  if $case = 4
    echo "vos_highest_tap_v = $&vos_case"
  end

  * One loop is driven at a time. With both test sources on, each loop gain held a little
  * of the other loop's injection.
  foreach side 1 2
    if $side = 2 or $case < 3
      if $side = 1
        alter vacsen ac=1
        alter vacmul ac=0
      else
        alter vacsen ac=0
        alter vacmul ac=1
      end
      ac dec 20 100 1g
      if $side = 1
        let t = -v(srcsen)/v(fbsen)
      else
        let t = -v(srcmul)/v(fbmul)
      end
      let mag = db(t)
      let ph = 180 + 180/pi*cph(t)
      let f = real(frequency)
      let n = length(mag)
      let i = 0
      let hit = 0
      let pm = 0
      let ugf = 0
      while i < n - 1
        if mag[i] >= 0 and mag[i+1] < 0 and hit = 0
          let k = mag[i]/(mag[i] - mag[i+1])
          let pm = ph[i] + k*(ph[i+1] - ph[i])
          let ugf = f[i]*exp(k*ln(f[i+1]/f[i]))
          let hit = 1
        end
        let i = i + 1
      end

      if $side = 1
        let lp = 1
      else
        let lp = 2
      end
      let ugf_khz = ugf/1e3
      if $case = 5
        let lp = 3
      end
      if lp = 1
        if hit = 0
          set miss1 = 1
        else
          if pm < $pm1
            set pm1 = "$&pm"
            set ugf1 = "$&ugf_khz"
          end
        end
      end
      if lp = 2
        if hit = 0
          set miss2 = 1
        else
          if pm < $pm2
            set pm2 = "$&pm"
            set ugf2 = "$&ugf_khz"
          end
        end
      end
      if lp = 3
        if hit = 0
          set miss3 = 1
        else
          if pm < $pm3
            set pm3 = "$&pm"
            set ugf3 = "$&ugf_khz"
          end
        end
      end
    end
  end
end

if $miss1 = 0 and $pm1 < 1000
  echo "pm_sensor_deg = $pm1"
  echo "ugf_sensor_khz = $ugf1"
end
if $miss2 = 0 and $pm2 < 1000
  echo "pm_offset_deg = $pm2"
  echo "ugf_offset_khz = $ugf2"
end
if $miss3 = 0 and $pm3 < 1000
  echo "pm_discharge_deg = $pm3"
  echo "ugf_discharge_khz = $ugf3"
end
.endc
.end
