* Shurra idle power: VCC and IREF ramped from zero, no drive

.include ../netlist/match_in.spice
.include ../netlist/match_inter.spice
.include ../netlist/match_out.spice
.include ../netlist/shurra.spice
.include env.inc

Xdut rfin rfout vcc iref 0 gin shurra
* 100 ns ramps: slow against every bias time constant, fast against the run
Xenv supply vcc rfin rfout gin gout 0 iref bench_env ramp=100n
Vsupply supply 0 pwl(0 0 100n {vdd})
Rsource rfin gin 50
Rload rfout gout 50

* Rdamp's resistance at this corner, for Q2's base current
Xrdamp_twin rtwin rdamp_twin

.control
set numdgt=10
save supply i(vsupply) rtwin l.xdut.xinter1.xcollector.lcoil#branch l.xdut.xinter2.xcollector.lcoil#branch l.xdut.xout.xchoke.lcoil#branch
+ xdut.xcore.xstage1_xcascode_mid xdut.xcore.xstage1_xcascode_ba xdut.xcore.xstage1_xcascode_bb xdut.xcore.xstage1_xcascode_casb xdut.xcore.xstage1_cas
+ xdut.xcore.xstage2_xcascode_mid xdut.xcore.xstage2_xcascode_ba xdut.xcore.xstage2_xcascode_bb xdut.xcore.xstage2_xcascode_casb xdut.xcore.xstage2_cas
+ xdut.xcore.xstage3_xcascode_mid xdut.xcore.xstage3_xcascode_ba xdut.xcore.xstage3_xcascode_bb xdut.xcore.xstage3_xcascode_casb xdut.xcore.xstage3_cas
tran 1n 400n
let rdamp = v(rtwin)[0]/1m

let p_vcc = -v(supply)*i(vsupply)*1000
meas tran pdc_mw avg p_vcc from=300n to=400n

* stage currents, read in the collector coils; the branch current runs
* from the collector end, hence the sign
let i1 = -l.xdut.xinter1.xcollector.lcoil#branch*1000
let i2 = -l.xdut.xinter2.xcollector.lcoil#branch*1000
let i3 = -l.xdut.xout.xchoke.lcoil#branch*1000
meas tran stage1_ma avg i1 from=300n to=400n
meas tran stage2_ma avg i2 from=300n to=400n
meas tran stage3_ma avg i3 from=300n to=400n

* Q1 collector-base voltage, the lower of its two base groups, and Q2 base current
let vcb_a = v(xdut.xcore.xstage1_xcascode_mid) - v(xdut.xcore.xstage1_xcascode_ba)
let vcb_b = v(xdut.xcore.xstage1_xcascode_mid) - v(xdut.xcore.xstage1_xcascode_bb)
let ib_q2 = (v(xdut.xcore.xstage1_cas) - v(xdut.xcore.xstage1_xcascode_casb))/rdamp*1e6
meas tran vcb_a1 avg vcb_a from=300n to=400n
meas tran vcb_b1 avg vcb_b from=300n to=400n
meas tran stage1_q2_ib_ua avg ib_q2 from=300n to=400n
let stage1_q1_vcb_v = min(vcb_a1, vcb_b1)

let vcb_a = v(xdut.xcore.xstage2_xcascode_mid) - v(xdut.xcore.xstage2_xcascode_ba)
let vcb_b = v(xdut.xcore.xstage2_xcascode_mid) - v(xdut.xcore.xstage2_xcascode_bb)
let ib_q2 = (v(xdut.xcore.xstage2_cas) - v(xdut.xcore.xstage2_xcascode_casb))/rdamp*1e6
meas tran vcb_a2 avg vcb_a from=300n to=400n
meas tran vcb_b2 avg vcb_b from=300n to=400n
meas tran stage2_q2_ib_ua avg ib_q2 from=300n to=400n
let stage2_q1_vcb_v = min(vcb_a2, vcb_b2)

let vcb_a = v(xdut.xcore.xstage3_xcascode_mid) - v(xdut.xcore.xstage3_xcascode_ba)
let vcb_b = v(xdut.xcore.xstage3_xcascode_mid) - v(xdut.xcore.xstage3_xcascode_bb)
let ib_q2 = (v(xdut.xcore.xstage3_cas) - v(xdut.xcore.xstage3_xcascode_casb))/rdamp*1e6
meas tran vcb_a3 avg vcb_a from=300n to=400n
meas tran vcb_b3 avg vcb_b from=300n to=400n
meas tran stage3_q2_ib_ua avg ib_q2 from=300n to=400n
let stage3_q1_vcb_v = min(vcb_a3, vcb_b3)

let q1_vcb_min_v = min(stage1_q1_vcb_v, min(stage2_q1_vcb_v, stage3_q1_vcb_v))
print stage1_q1_vcb_v stage2_q1_vcb_v stage3_q1_vcb_v q1_vcb_min_v
.endc
.end
