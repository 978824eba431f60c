* Stand-in for the bench environment of benches/env.inc in the S-parameter
* tests: each port's pad ground is tied straight to the return, with no pad
* capacitance, ground coil, core return, supply feed or reference, so nothing tilts the
* stand-in's response between the ports
.subckt bench_env supply vcc rfin rfout gin gout gret iref
+ vss1 vss2 vss3 vssdec1 vssdec2 vssdec3 vssb vsub ramp=0
Vgin gin gret 0
Vgout gout gret 0
.ends bench_env
