.subckt pamtri_vi_dual VDDA VSSA VIN_OS VIN_DSG SEL SELB IOUT BIAS SRC FB

* bias mirror
* long l for output resistance, 1:2:3 by unit count
XBIAS BIAS BIAS VDDA VDDA sg13_hv_pmos w=4u l=8u
XTAIL TAIL BIAS VDDA VDDA sg13_hv_pmos w=4u l=8u m=2
XSRC2 GATE BIAS VDDA VDDA sg13_hv_pmos w=4u l=8u m=3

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
XSWOS TAILOS OFFOS TAIL VDDA sg13_hv_pmos w=2u l=0.5u
XSWDSG TAILDSG OFFDSG TAIL VDDA sg13_hv_pmos w=2u l=0.5u

* offset pair
* 160 um2 a side for matching
XOSN DIODE FB TAILOS VDDA sg13_hv_pmos w=16u l=10u
XOSP X1 VIN_OS TAILOS VDDA sg13_hv_pmos w=16u l=10u

* discharge pair
* w/l 1.6 keeps vsd margin at 0.3 v input
XDSGN DIODE FB TAILDSG VDDA sg13_hv_pmos w=16u l=10u
XDSGP X1 VIN_DSG TAILDSG VDDA sg13_hv_pmos w=16u l=10u

* load mirror
* long l keeps gm well below the pair's, so the load adds little offset
XLOADD DIODE DIODE VSSA VSSA sg13_hv_nmos w=4u l=40u
XLOAD X1 DIODE VSSA VSSA sg13_hv_nmos w=4u l=40u

* second stage
* short for gm against the gate load, matching is divided by the first stage gain
XGAIN GATE X1 VSSA VSSA sg13_hv_nmos w=6u l=10u

* miller compensation
* 2.9 pf sets the unity crossing near 330 khz, 70 kohm puts the zero in the left half plane
XCC X1 CZ cap_cmim w=44u l=44u
XRZ CZ GATE VSSA rhigh w=1u l=70u

* follower
* wide for low overdrive at the top of range
XFOL IOUT GATE SRC VSSA sg13_hv_nmos w=20u l=1u

* resistor
* must stay identical to the sensor resistor, since Isen - Ios relies on the two matching
XR1 SRC R1 VSSA rhigh w=3.5u l=94.2u
XR2 R1 R2 VSSA rhigh w=3.5u l=94.2u
XR3 R2 R3 VSSA rhigh w=3.5u l=94.2u
XR4 R3 VSSA VSSA rhigh w=3.5u l=94.2u

* wire loads
XWSRC SRC VSSA cparasitic c=20f
XWGATE GATE VSSA cparasitic c=10f
XWX1 X1 VSSA cparasitic c=10f
XWOS VIN_OS VSSA cparasitic c=30f

.ends pamtri_vi_dual
