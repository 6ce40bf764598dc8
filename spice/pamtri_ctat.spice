.subckt pamtri_ctat VDDA VSSA ICTAT TAP0 TAP1 TAP2 VOS

* bias mirror, 1 uA in, 2 uA into the stack
xn0 ICTAT ICTAT VSSA VSSA sg13_hv_nmos w=2u l=20u    ; long l for supply rejection
xn1 PBIAS ICTAT VSSA VSSA sg13_hv_nmos w=2u l=20u    ; same as xn0
xp0 PBIAS PBIAS VDDA VDDA sg13_hv_pmos w=2u l=20u    ; long l for supply rejection
xp1 STACK PBIAS VDDA VDDA sg13_hv_pmos w=2u l=20u m=2    ; two units of xp0

* subthreshold stack
* each body is on its own source, so the three gate-source voltages are equal and free of
* body effect, which puts xs1 and xs2 in isolated p-wells
xs2 STACK STACK MID2 MID2 sg13_hv_nmos w=1500u l=1u ng=30    ; low current density sets 3.4 per mille per k
xs1 MID2 MID2 MID1 MID1 sg13_hv_nmos w=1500u l=1u ng=30    ; as xs2
xs0 MID1 MID1 VSSA VSSA sg13_hv_nmos w=1500u l=1u ng=30    ; as xs2, body is the substrate

* isolated p-wells of xs2 and xs1
* Each n-well ring is tied to the drain of the device in its well (STACK and MID2), so the
* ring-to-well junction is reverse-biased by that device's own gate-source voltage and sits
* beside its gate-source capacitance, where the supply ripple does not reach. On VDDA every
* ripple edge reached both wells through about 3 pf of ring-to-well junction and made the
* pulse up to 1.9 us late. On RING, VDDA through 1 meg and 5 pf, about a third of the
* ripple still reached the wells and VOS settled 0.41 mv short by the 60 us trim at
* slow_cold; with the long-channel cdm mirrors the pulse then moved 0.96 us at slow_cold,
* against 0.58 us here, the same as with the rings on a clean source.
xiso2 MID2 STACK VSSA isolbox w=56.5u l=49u    ; as drawn, 30 fingers of 50 um at 1.38 um pitch with gate bar, body tie and ring clearances
xiso1 MID1 MID2 VSSA isolbox w=56.5u l=49u    ; as xiso2

* tap string
xrtop STACK T7 VSSA rhigh w=0.5u l=190.98u    ; string near 1.8 meg keeps tap source below 0.45 meg
xr7 T7 T6 VSSA rhigh w=0.5u l=13.19u    ; one tap step
xr6 T6 T5 VSSA rhigh w=0.5u l=13.19u
xr5 T5 T4 VSSA rhigh w=0.5u l=13.19u
xr4 T4 T3 VSSA rhigh w=0.5u l=13.19u
xr3 T3 T2 VSSA rhigh w=0.5u l=13.19u
xr2 T2 T1 VSSA rhigh w=0.5u l=13.19u
xr1 T1 T0 VSSA rhigh w=0.5u l=13.19u
xrbot T0 VSSA VSSA rhigh w=0.5u l=325.54u    ; sets tap 0 at 0.7 v

* select inverters
xi0n TAP0B TAP0 VSSA VSSA sg13_hv_nmos w=0.6u l=0.6u    ; rail gate, minimum l for vgs rating
xi0p TAP0B TAP0 VDDA VDDA sg13_hv_pmos w=0.6u l=0.5u    ; rail gate, minimum l for vgs rating
xi1n TAP1B TAP1 VSSA VSSA sg13_hv_nmos w=0.6u l=0.6u
xi1p TAP1B TAP1 VDDA VDDA sg13_hv_pmos w=0.6u l=0.5u
xi2n TAP2B TAP2 VSSA VSSA sg13_hv_nmos w=0.6u l=0.6u
xi2p TAP2B TAP2 VDDA VDDA sg13_hv_pmos w=0.6u l=0.5u

* tap selection tree, bit 0
* All gates are small because the tap source impedance dwarfs their on resistance.
xa0n T0 TAP0B A0 VSSA sg13_hv_nmos w=0.6u l=0.6u
xa0p T0 TAP0 A0 VDDA sg13_hv_pmos w=0.6u l=0.5u
xa1n T1 TAP0 A0 VSSA sg13_hv_nmos w=0.6u l=0.6u
xa1p T1 TAP0B A0 VDDA sg13_hv_pmos w=0.6u l=0.5u
xa2n T2 TAP0B A1 VSSA sg13_hv_nmos w=0.6u l=0.6u
xa2p T2 TAP0 A1 VDDA sg13_hv_pmos w=0.6u l=0.5u
xa3n T3 TAP0 A1 VSSA sg13_hv_nmos w=0.6u l=0.6u
xa3p T3 TAP0B A1 VDDA sg13_hv_pmos w=0.6u l=0.5u
xa4n T4 TAP0B A2 VSSA sg13_hv_nmos w=0.6u l=0.6u
xa4p T4 TAP0 A2 VDDA sg13_hv_pmos w=0.6u l=0.5u
xa5n T5 TAP0 A2 VSSA sg13_hv_nmos w=0.6u l=0.6u
xa5p T5 TAP0B A2 VDDA sg13_hv_pmos w=0.6u l=0.5u
xa6n T6 TAP0B A3 VSSA sg13_hv_nmos w=0.6u l=0.6u
xa6p T6 TAP0 A3 VDDA sg13_hv_pmos w=0.6u l=0.5u
xa7n T7 TAP0 A3 VSSA sg13_hv_nmos w=0.6u l=0.6u
xa7p T7 TAP0B A3 VDDA sg13_hv_pmos w=0.6u l=0.5u

* bit 1
xb0n A0 TAP1B B0 VSSA sg13_hv_nmos w=0.6u l=0.6u
xb0p A0 TAP1 B0 VDDA sg13_hv_pmos w=0.6u l=0.5u
xb1n A1 TAP1 B0 VSSA sg13_hv_nmos w=0.6u l=0.6u
xb1p A1 TAP1B B0 VDDA sg13_hv_pmos w=0.6u l=0.5u
xb2n A2 TAP1B B1 VSSA sg13_hv_nmos w=0.6u l=0.6u
xb2p A2 TAP1 B1 VDDA sg13_hv_pmos w=0.6u l=0.5u
xb3n A3 TAP1 B1 VSSA sg13_hv_nmos w=0.6u l=0.6u
xb3p A3 TAP1B B1 VDDA sg13_hv_pmos w=0.6u l=0.5u

* bit 2
xc0n B0 TAP2B VOS VSSA sg13_hv_nmos w=0.6u l=0.6u
xc0p B0 TAP2 VOS VDDA sg13_hv_pmos w=0.6u l=0.5u
xc1n B1 TAP2 VOS VSSA sg13_hv_nmos w=0.6u l=0.6u
xc1p B1 TAP2B VOS VDDA sg13_hv_pmos w=0.6u l=0.5u

.ends pamtri_ctat
