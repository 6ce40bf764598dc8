.subckt pamtri_converters VDDA VSSA VSEN VOS VDSG SEL SELB ISEN IMUL BSEN BDUAL SRC_SENSOR FB_SENSOR SRC_DUAL FB_DUAL

* sensor converter

* bias mirror
* long l for output resistance, 1:2:3 by unit count
XSEN_BIAS BSEN BSEN VDDA VDDA sg13_hv_pmos w=4u l=8u
XSEN_TAIL SEN_TAIL BSEN VDDA VDDA sg13_hv_pmos w=4u l=8u m=2
XSEN_SRC2 SEN_GATE BSEN VDDA VDDA sg13_hv_pmos w=4u l=8u m=3

* input pair
* 160 um2 a side for matching, w/l 1.6 keeps vsd margin at 0.3 v input
XSEN_INN SEN_DIODE FB_SENSOR SEN_TAIL VDDA sg13_hv_pmos w=16u l=10u
XSEN_INP SEN_X1 VSEN SEN_TAIL VDDA sg13_hv_pmos w=16u l=10u

* load mirror
* long l keeps gm well below the pair's, so the load adds little offset
XSEN_LOADD SEN_DIODE SEN_DIODE VSSA VSSA sg13_hv_nmos w=4u l=40u
XSEN_LOAD SEN_X1 SEN_DIODE VSSA VSSA sg13_hv_nmos w=4u l=40u

* second stage
* short for gm against the gate load, matching is divided by the first stage gain
XSEN_GAIN SEN_GATE SEN_X1 VSSA VSSA sg13_hv_nmos w=6u l=10u

* miller compensation
* 2.9 pf sets the unity crossing near 330 khz, 70 kohm puts the zero in the left half plane
XSEN_CC SEN_X1 SEN_CZ cap_cmim w=44u l=44u
XSEN_RZ SEN_CZ SEN_GATE VSSA rhigh w=1u l=70u

* follower
* wide for low overdrive at the 8.5 uA top of range
XSEN_FOL ISEN SEN_GATE SRC_SENSOR VSSA sg13_hv_nmos w=20u l=1u

* multiple-input converter

* bias mirror
XMUL_BIAS BDUAL BDUAL VDDA VDDA sg13_hv_pmos w=4u l=8u
XMUL_TAIL MUL_TAIL BDUAL VDDA VDDA sg13_hv_pmos w=4u l=8u m=2
XMUL_SRC2 MUL_GATE BDUAL VDDA VDDA sg13_hv_pmos w=4u l=8u m=3

* tail steering, make-before-break
* the shifters hold sel and selb both high for 13 to 18 ns at each edge, so each switch opens
* only while both inputs deselect its pair, and the tail never floats up to the rail
* all gates: long channels for the hv gate rating
XSELBARN SELBAR SEL VSSA VSSA sg13_hv_nmos w=0.5u l=0.6u
XSELBARP SELBAR SEL VDDA VDDA sg13_hv_pmos w=1u l=0.5u
XSELBBARN SELBBAR SELB VSSA VSSA sg13_hv_nmos w=0.5u l=0.6u
XSELBBARP SELBBAR SELB VDDA VDDA sg13_hv_pmos w=1u l=0.5u

* offset switch opens only for sel high and selb low
XOFFOSN1 OFFOS SELBAR VSSA VSSA sg13_hv_nmos w=0.5u l=0.6u
XOFFOSN2 OFFOS SELB VSSA VSSA sg13_hv_nmos w=0.5u l=0.6u
XOFFOSP1 OFFOSMID SELBAR VDDA VDDA sg13_hv_pmos w=1u l=0.5u
XOFFOSP2 OFFOS SELB OFFOSMID VDDA sg13_hv_pmos w=1u l=0.5u

* discharge switch opens only for sel low and selb high
XOFFDSGN1 OFFDSG SEL VSSA VSSA sg13_hv_nmos w=0.5u l=0.6u
XOFFDSGN2 OFFDSG SELBBAR VSSA VSSA sg13_hv_nmos w=0.5u l=0.6u
XOFFDSGP1 OFFDSGMID SEL VDDA VDDA sg13_hv_pmos w=1u l=0.5u
XOFFDSGP2 OFFDSG SELBBAR OFFDSGMID VDDA sg13_hv_pmos w=1u l=0.5u

* l 0.5 um because the gates swing rail to rail
XSWOS TAILOS OFFOS MUL_TAIL VDDA sg13_hv_pmos w=2u l=0.5u
XSWDSG TAILDSG OFFDSG MUL_TAIL VDDA sg13_hv_pmos w=2u l=0.5u

* offset pair
* 160 um2 a side for matching
XOSN MUL_DIODE FB_DUAL TAILOS VDDA sg13_hv_pmos w=16u l=10u
XOSP MUL_X1 VOS TAILOS VDDA sg13_hv_pmos w=16u l=10u

* discharge pair
* w/l 1.6 keeps vsd margin at 0.3 v input
XDSGN MUL_DIODE FB_DUAL TAILDSG VDDA sg13_hv_pmos w=16u l=10u
XDSGP MUL_X1 VDSG TAILDSG VDDA sg13_hv_pmos w=16u l=10u

* load mirror
XMUL_LOADD MUL_DIODE MUL_DIODE VSSA VSSA sg13_hv_nmos w=4u l=40u
XMUL_LOAD MUL_X1 MUL_DIODE VSSA VSSA sg13_hv_nmos w=4u l=40u

* second stage
XMUL_GAIN MUL_GATE MUL_X1 VSSA VSSA sg13_hv_nmos w=6u l=10u

* miller compensation
XMUL_CC MUL_X1 MUL_CZ cap_cmim w=44u l=44u
XMUL_RZ MUL_CZ MUL_GATE VSSA rhigh w=1u l=70u

* follower
XMUL_FOL IMUL MUL_GATE SRC_DUAL VSSA sg13_hv_nmos w=20u l=1u

* resistors
* Isen - Ios and the gain rest on the two strings matching, so both are four equal
* segments of 330 um2 (150 kohm at tt), interdigitated in one array
XRSEN1 SRC_SENSOR SEN_R1 VSSA rhigh w=3.5u l=94.2u
XRSEN2 SEN_R1 SEN_R2 VSSA rhigh w=3.5u l=94.2u
XRSEN3 SEN_R2 SEN_R3 VSSA rhigh w=3.5u l=94.2u
XRSEN4 SEN_R3 VSSA VSSA rhigh w=3.5u l=94.2u
XRMUL1 SRC_DUAL MUL_R1 VSSA rhigh w=3.5u l=94.2u
XRMUL2 MUL_R1 MUL_R2 VSSA rhigh w=3.5u l=94.2u
XRMUL3 MUL_R2 MUL_R3 VSSA rhigh w=3.5u l=94.2u
XRMUL4 MUL_R3 VSSA VSSA rhigh w=3.5u l=94.2u

.ends pamtri_converters
