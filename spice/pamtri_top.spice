.subckt pamtri_top VDDA VSSA VDDL VSSL VSEN VDSG VR IBIAS ICTAT TAP0 TAP1 TAP2 MS1 MS2 PRE QOUT VOS CMP

* bias
xbias VDDA VSSA IBIAS BSEN BDUAL BCDM pamtri_bias

* sensor and multiple-input converters, loops joined at the follower source
xconverters VDDA VSSA VSEN VOS VDSG DIS DISB ISEN IMUL BSEN BDUAL SRC_SENSOR SRC_SENSOR SRC_DUAL SRC_DUAL pamtri_converters

* offset voltage
xctat VDDA VSSA ICTAT TAP0 TAP1 TAP2 VOS pamtri_ctat

* charge and discharge
xcdm VDDA VSSA ISEN IMUL VR CHG CHGB DIS DISB PRE_HV PRE_HVB CMP QOUT_HV BCDM CP pamtri_cdm

* phase controls up, each held low until VDDL is up, pulse down
xup_ms1 VDDL VSSL VDDA VSSA MS1 CHG CHGB pamtri_level_up
xup_ms2 VDDL VSSL VDDA VSSA MS2 DIS DISB pamtri_level_up
xup_pre VDDL VSSL VDDA VSSA PRE PRE_HV PRE_HVB pamtri_level_up
xdown VDDL VSSL QOUT_HV QOUT pamtri_level_down

* estimated wire loads
xwire_isen ISEN VSSA cparasitic c=30f
xwire_imul IMUL VSSA cparasitic c=30f
xwire_vos VOS VSSA cparasitic c=20f
xwire_dis DIS VSSA cparasitic c=40f
xwire_disb DISB VSSA cparasitic c=40f
xwire_chg CHG VSSA cparasitic c=20f
xwire_chgb CHGB VSSA cparasitic c=20f
xwire_pre PRE_HV VSSA cparasitic c=20f
xwire_preb PRE_HVB VSSA cparasitic c=20f
xwire_qout QOUT_HV VSSA cparasitic c=20f
xwire_bsen BSEN VSSA cparasitic c=30f
xwire_bdual BDUAL VSSA cparasitic c=30f
xwire_bcdm BCDM VSSA cparasitic c=30f
.ends
