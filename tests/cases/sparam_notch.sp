* Passive stand-in for the amplifier in benches/sparam.sp: the L-pad of
* sparam_pad.sp with an LC tank at 40.1 GHz in its shunt arm, which opens
* the arm there, so the pad's loss and its K are lowest at 40 GHz

.subckt dut in out
R1 in m 20
R2 m t 100
Lt t 0 100p
Ct t 0 157.5257f
L3 m out 100p
.ends dut
