* Drawn core: three identical stages and the reference mirror

.subckt pa_core b1 c1 bias1 vccd1 b2 c2 bias2 vccd2 b3 c3 bias3 vccd3 vcc iref gnd
Xstage1 b1 c1 bias1 vccd1 ib1 ic1 vcc gnd pa_stage
Xstage2 b2 c2 bias2 vccd2 ib2 ic2 vcc gnd pa_stage
Xstage3 b3 c3 bias3 vccd3 ib3 ic3 vcc gnd pa_stage
Xmirror vcc iref ib1 ib2 ib3 ic1 ic2 ic3 ref_mirror
.ends pa_core
