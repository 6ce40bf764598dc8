.subckt pamtri_level_down VDDL VSSL IN OUT

* hv input inverter on the logic supply
xhn INB IN VSSL VSSL sg13_hv_nmos w=0.6u l=0.6u    ; gate sees the analog rail
xhp INB IN VDDL VDDL sg13_hv_pmos w=2u l=0.5u    ; gate sees the analog rail, wide for 1.08 v drive

* output inverter
xon OUT INB VSSL VSSL sg13_lv_nmos w=0.5u l=0.13u
xop OUT INB VDDL VDDL sg13_lv_pmos w=1u l=0.13u

.ends pamtri_level_down
