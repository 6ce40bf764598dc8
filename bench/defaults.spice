.param vdsg=0.3 vr=1.0 ibias=1u ictat=1u ph=6.6
