* Passive stand-in for the amplifier in benches/sparam.sp: a resistive
* L-pad with a series coil at port 2, so S11 and S22 differ and both move
* with frequency

.subckt dut in out
R1 in m 20
R2 m 0 100
L3 m out 100p
.ends dut
