.param vdsg=0.3 vr=1.0 ibias=1u ictat=1u ph=6.6

* every bench powers up from zero, so no operating point of the whole circuit is needed
.param up=5u ramp=10u

* grounds through separate resistors; the logic bench sets 1 to join them at the package
.param shared_return=0
