* block, extracted by Magic
.subckt block A B VSS
Rfloat0 net_body 0 1e15
X0 A G VSS VSS sg13_hv_nmos ad=1e-12 pd=4e-06 as=2e-12 ps=6e-06 w=2u l=1u
X1 VSS G A VSS sg13_hv_nmos ad=3e-12 pd=8e-06 as=1e-12 ps=4e-06 w=2u l=1u
X2 VSS VSS VSS VSS sg13_hv_nmos ad=1e-12 pd=4e-06 as=1e-12 ps=4e-06 w=2u l=1u
X3 A mid VSS rhigh l=10u w=1u b=0
X4 mid B VSS rhigh l=10u w=1u b=0
X5 A B cap_cmim w=10u l=10u m=1
X6 A B cap_cmim w=10u l=10u m=1
Cw0 A VSS 1e-15
Cw1 net_body VSS 3.5e-14
Cw2 net_body A 2e-16
.ends block
