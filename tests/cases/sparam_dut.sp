* Two-port stand-in for the amplifier in benches/sparam.sp: a transconductor
* into two parallel RLC tanks in series, read out by a second transconductor

.subckt dut in out
Rin in 0 50
G1 0 x in 0 0.1
La x y @LA@
Ca x y @CA@
Ra x y @RA@
Lb y 0 @LB@
Cb y 0 @CB@
Rb y 0 @RB@
G2 0 out x 0 0.1
* small reverse path: the bench takes logs of S12
G3 0 in out 0 1e-6
.ends dut
