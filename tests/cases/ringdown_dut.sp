* Stand-in for the amplifier in benches/ringdown.sp: a transconductor into
* one parallel RLC tank, read out by a second transconductor. A negative
* resistance makes the tank grow.

.subckt dut in out
Rin in 0 50
G1 0 x in 0 @GIN@
Lt x 0 @L@
Ct x 0 @C@
Rt x 0 @R@
G2 0 out x 0 0.02
.ends dut
