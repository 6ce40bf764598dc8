.subckt pamtri_level_up VDDL VSSL VDDA VSSA IN OUT OUTB

* input inverter
xinn INB IN VSSL VSSL sg13_lv_nmos w=0.5u l=0.13u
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

.ends pamtri_level_up
