* Shurra idle power: VCC and IREF ramped from zero, no drive
* Prints pdc_mw (mean VCC power over the last 100 ns, reference included)
* and each stage's collector current, read in its collector coil.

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

.control
set numdgt=10
save supply i(vsupply) l.xdut.xinter1.xcollector.lcoil#branch l.xdut.xinter2.xcollector.lcoil#branch l.xdut.xout.xchoke.lcoil#branch
tran 1n 400n
let p_vcc = -v(supply)*i(vsupply)*1000
meas tran pdc_mw avg p_vcc from=300n to=400n
* the collector coils carry each stage's current from its vccd node to its
* collector; the branch current runs from the collector end, hence the sign
let i1 = -l.xdut.xinter1.xcollector.lcoil#branch*1000
let i2 = -l.xdut.xinter2.xcollector.lcoil#branch*1000
let i3 = -l.xdut.xout.xchoke.lcoil#branch*1000
meas tran stage1_ma avg i1 from=300n to=400n
meas tran stage2_ma avg i2 from=300n to=400n
meas tran stage3_ma avg i3 from=300n to=400n
.endc
.end
