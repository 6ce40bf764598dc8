.subckt pamtri_comparator VDDA VSSA INP INN OUT BIAS

* input pair and tail
* twice the reference device for a 2 uA tail
xtail tail BIAS VDDA VDDA sg13_hv_pmos w=4u l=4u m=2
* wide pair keeps the tail in saturation with the inputs at 1.9 v and vdda at 3.0 v
xinp left INP tail tail sg13_hv_pmos w=20u l=1u
xinn right INN tail tail sg13_hv_pmos w=20u l=1u

* loads with hysteresis
* the cross-coupled pair is 1.05 times the diodes, which gives a few mV of hysteresis in weak inversion
* long loads keep the pair drains near 0.8 v for input down to 0.95 v
xdiodel left left VSSA VSSA sg13_hv_nmos w=2u l=4u
xdioder right right VSSA VSSA sg13_hv_nmos w=2u l=4u
xcrossl left right VSSA VSSA sg13_hv_nmos w=2.1u l=4u
xcrossr right left VSSA VSSA sg13_hv_nmos w=2.1u l=4u

* second stage
* copies of the loads, so this stage draws about the tail current
xsink stage left VSSA VSSA sg13_hv_nmos w=2u l=4u
xcopy mirror right VSSA VSSA sg13_hv_nmos w=2u l=4u
xmirror mirror mirror VDDA VDDA sg13_hv_pmos w=4u l=2u
xsource stage mirror VDDA VDDA sg13_hv_pmos w=4u l=2u

* second stage slew
* Limits how fast the second stage regenerates at the trip; without it the transient
* settled the discharge latch in a wrong state at slow_cold with a 2 us maximum step.
xstagecap stage VSSA cap_cmim w=6u l=6u

* output buffer
* rail-to-rail gates: long channels for the hv gate rating
xbufn1 sharp stage VSSA VSSA sg13_hv_nmos w=0.5u l=0.6u
xbufp1 sharp stage VDDA VDDA sg13_hv_pmos w=1u l=0.5u
xbufn2 OUT sharp VSSA VSSA sg13_hv_nmos w=1u l=0.6u
xbufp2 OUT sharp VDDA VDDA sg13_hv_pmos w=2u l=0.5u

.ends pamtri_comparator
