.subckt pamtri_level_up VDDL VSSL VDDA VSSA IN OUT OUTB

* input inverter
xinn INB IN VSSL VSSA sg13_lv_nmos w=0.5u l=0.13u    ; body on VSSA, because without an isolated well it is the substrate, which the readout ties to VSSA
xinp INB IN VDDL VDDL sg13_lv_pmos w=1u l=0.13u

* pull-downs, gates at vddl only
xdn1 XB IN VSSA VSSA sg13_hv_nmos w=4u l=0.45u    ; minimum hv l, wide for 1.08 v drive
xdn2 X INB VSSA VSSA sg13_hv_nmos w=4u l=0.45u    ; as xdn1

* cross-coupled load
* The long channel keeps the load current a small fraction of the pull-down
* current at sf, 0 c, 1.08 v logic and 3.6 v analog, so the latch always flips.
xup1 XB X VDDA VDDA sg13_hv_pmos w=0.5u l=10u    ; current limit against xdn1
xup2 X XB VDDA VDDA sg13_hv_pmos w=0.5u l=10u    ; as xup1

* output buffers
xon OUT XB VSSA VSSA sg13_hv_nmos w=1u l=0.6u    ; rail gate, drives 50 ff
xop OUT XB VDDA VDDA sg13_hv_pmos w=2u l=0.5u    ; rail gate, drives 50 ff
xobn OUTB X VSSA VSSA sg13_hv_nmos w=1u l=0.6u
xobp OUTB X VDDA VDDA sg13_hv_pmos w=2u l=0.5u

* vddl sense
* With VDDL absent or too low to drive the pull-downs the latch can settle either way, so
* X is held low and XB high until VDDL passes about 0.8 V with VDDA up first; the trip is set
* against VDDA, so lower while both ramp up. Each shifter has its own sense, 0.16 uA at 3.3 V.
xsn SENSE VDDL VSSA VSSA sg13_hv_nmos w=0.3u l=4u    ; weak, so it trips above the pull-downs
xsp SENSE VDDL VDDA VDDA sg13_hv_pmos w=0.3u l=60u    ; sets the static current with vddl up
xbn HOLDB SENSE VSSA VSSA sg13_hv_nmos w=0.3u l=0.6u    ; rail gate
xbp HOLDB SENSE VDDA VDDA sg13_hv_pmos w=0.3u l=0.5u    ; rail gate
xcn HOLD HOLDB VSSA VSSA sg13_hv_nmos w=0.3u l=0.6u    ; rail gate
xcp HOLD HOLDB VDDA VDDA sg13_hv_pmos w=0.3u l=0.5u    ; rail gate

* hold
xhn X HOLD VSSA VSSA sg13_hv_nmos w=0.5u l=0.6u    ; rail gate, overrides xup2
xhp XB HOLDB VDDA VDDA sg13_hv_pmos w=1u l=0.5u    ; rail gate, overrides xdn1 below the trip

.ends pamtri_level_up
