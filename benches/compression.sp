* Shurra compression at 60 GHz: eight available-power steps of 40 cycles from a 50 ohm EMF

.include ../netlist/match_in.spice
.include ../netlist/match_inter.spice
.include ../netlist/match_out.spice
.include ../netlist/shurra.spice
.include env.inc

.param rsource=50
* pref is the expected input P1dB (dBm); the control block sets it from the corner's gain
.param pref=-20
.include steps.inc

Xdut rfin rfout vcc iref 0 gin shurra
Xenv supply vcc rfin rfout gin gout 0 iref bench_env
Vsupply supply 0 {vdd}
Rload rfout gout 50

.control
set numdgt=10

* small-signal gain at 60 GHz sets the step levels around the expected
* input P1dB: an output P1dB of +6 dBm, near the worst corner's, less the gain
let op1db_expected = 6
ac lin 1 60g 60g
let gain_ac_db = 10*log10(4*mag(v(rfout))^2)
let pref_new = op1db_expected - gain_ac_db + 1
print gain_ac_db
echo "expected input P1dB $&pref_new dBm"
alterparam pref = $&pref_new
reset

save v(emf) v(rfout) v(gin) v(gout) v(supply) i(vsupply) v(xdut.b1) v(xdut.c1) v(xdut.b2) v(xdut.c2) v(xdut.b3) v(xdut.c3)
+ v(xdut.xcore.xstage1.xcascode.mid) v(xdut.xcore.xstage2.xcascode.mid) v(xdut.xcore.xstage3.xcascode.mid)
+ v(xdut.xcore.xstage1.xcascode.casb) v(xdut.xcore.xstage2.xcascode.casb) v(xdut.xcore.xstage3.xcascode.casb)
tran 0.26p 5.3334n 0 0.26p

* HBT stress waveforms, per stage
let vce_q1_s1 = v(xdut.xcore.xstage1.xcascode.mid)
let vcb_q1_s1 = v(xdut.xcore.xstage1.xcascode.mid) - v(xdut.b1)
let vce_q2_s1 = v(xdut.c1) - v(xdut.xcore.xstage1.xcascode.mid)
let vcb_q2_s1 = v(xdut.c1) - v(xdut.xcore.xstage1.xcascode.casb)
let vce_q1_s2 = v(xdut.xcore.xstage2.xcascode.mid)
let vcb_q1_s2 = v(xdut.xcore.xstage2.xcascode.mid) - v(xdut.b2)
let vce_q2_s2 = v(xdut.c2) - v(xdut.xcore.xstage2.xcascode.mid)
let vcb_q2_s2 = v(xdut.c2) - v(xdut.xcore.xstage2.xcascode.casb)
let vce_q1_s3 = v(xdut.xcore.xstage3.xcascode.mid)
let vcb_q1_s3 = v(xdut.xcore.xstage3.xcascode.mid) - v(xdut.b3)
let vce_q2_s3 = v(xdut.c3) - v(xdut.xcore.xstage3.xcascode.mid)
let vcb_q2_s3 = v(xdut.c3) - v(xdut.xcore.xstage3.xcascode.casb)

set filetype=binary
let vout = v(rfout) - v(gout)
write compression.raw v(emf) vout v(supply) i(vsupply) vce_q1_s1 vcb_q1_s1 vce_q2_s1 vcb_q2_s1
+ vce_q1_s2 vcb_q1_s2 vce_q2_s2 vcb_q2_s2 vce_q1_s3 vcb_q1_s3 vce_q2_s3 vcb_q2_s3
.endc
.end
