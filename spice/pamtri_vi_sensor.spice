.subckt pamtri_vi_sensor VDDA VSSA VIN IOUT BIAS SRC FB

* bias mirror
* long l for output resistance, 1:2:3 by unit count
XBIAS BIAS BIAS VDDA VDDA sg13_hv_pmos w=4u l=8u
XTAIL TAIL BIAS VDDA VDDA sg13_hv_pmos w=4u l=8u m=2
XSRC2 GATE BIAS VDDA VDDA sg13_hv_pmos w=4u l=8u m=3

* input pair
* 160 um2 a side for matching, w/l 1.6 keeps vsd margin at 0.3 v input
XINN DIODE FB TAIL VDDA sg13_hv_pmos w=16u l=10u
XINP X1 VIN TAIL VDDA sg13_hv_pmos w=16u l=10u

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
* wide for low overdrive at the 8.5 uA top of range
XFOL IOUT GATE SRC VSSA sg13_hv_nmos w=20u l=1u

* resistor
* four equal segments of 330 um2, 150 kohm at tt, laid out exactly as in pamtri_vi_dual
XR1 SRC R1 VSSA rhigh w=3.5u l=94.2u
XR2 R1 R2 VSSA rhigh w=3.5u l=94.2u
XR3 R2 R3 VSSA rhigh w=3.5u l=94.2u
XR4 R3 VSSA VSSA rhigh w=3.5u l=94.2u

* wire loads
XWSRC SRC VSSA cparasitic c=20f
XWGATE GATE VSSA cparasitic c=10f
XWX1 X1 VSSA cparasitic c=10f

.ends pamtri_vi_sensor
