* Shurra compression at 60 GHz: eight available-power steps of 40 cycles from
* a 50 ohm EMF, placed around this corner's own input P1dB

.include ../netlist/match_in.spice
.include ../netlist/match_inter.spice
.include ../netlist/match_out.spice
.include ../netlist/shurra.spice
.include env.inc

.param rsource=50
.param rload=50
.csparam prated=prated
.include steps.inc

Xdut rfin rfout vcc iref gin vss1 vss2 vss3 vssdec1 vssdec2 vssdec3 vssb vsub shurra
Xenv supply vcc rfin rfout gin gout 0 iref vss1 vss2 vss3 vssdec1 vssdec2 vssdec3 vssb vsub bench_env
Vsupply supply 0 {vdd}
* the EMF returns to the input pad's ground as the load does to the output pad's
Xsource emf rfin gin stepped_source
Rload rfout gout {rload}

.control
set num_threads=1
set numdgt=10

* small-signal gain, a probe for this corner's input P1dB, the eight steps
* placed around it and their schedule
set schedule = "compression.schedule"
.include place.inc
echo "rated $&prated" >> $schedule

save v(vss1) v(vss2) v(vss3) v(emf) v(gin) v(rfout) v(gout) v(supply) i(vsupply) v(xdut.b1) v(xdut.c1) v(xdut.b2) v(xdut.c2) v(xdut.b3) v(xdut.c3)
+ v(xdut.xcore.xcore.xstage1_xcascode_mid) v(xdut.xcore.xcore.xstage2_xcascode_mid) v(xdut.xcore.xcore.xstage3_xcascode_mid)
+ v(xdut.xcore.xcore.xstage1_xcascode_casb) v(xdut.xcore.xcore.xstage2_xcascode_casb) v(xdut.xcore.xcore.xstage3_xcascode_casb)
tran $&tmax $&tstop 0 $&tmax

* HBT stress waveforms, per stage
let vce_q1_s1 = v(xdut.xcore.xcore.xstage1_xcascode_mid) - v(vss1)
let vcb_q1_s1 = v(xdut.xcore.xcore.xstage1_xcascode_mid) - v(xdut.b1)
let vce_q2_s1 = v(xdut.c1) - v(xdut.xcore.xcore.xstage1_xcascode_mid)
let vcb_q2_s1 = v(xdut.c1) - v(xdut.xcore.xcore.xstage1_xcascode_casb)
let vce_q1_s2 = v(xdut.xcore.xcore.xstage2_xcascode_mid) - v(vss2)
let vcb_q1_s2 = v(xdut.xcore.xcore.xstage2_xcascode_mid) - v(xdut.b2)
let vce_q2_s2 = v(xdut.c2) - v(xdut.xcore.xcore.xstage2_xcascode_mid)
let vcb_q2_s2 = v(xdut.c2) - v(xdut.xcore.xcore.xstage2_xcascode_casb)
let vce_q1_s3 = v(xdut.xcore.xcore.xstage3_xcascode_mid) - v(vss3)
let vcb_q1_s3 = v(xdut.xcore.xcore.xstage3_xcascode_mid) - v(xdut.b3)
let vce_q2_s3 = v(xdut.c3) - v(xdut.xcore.xcore.xstage3_xcascode_mid)
let vcb_q2_s3 = v(xdut.c3) - v(xdut.xcore.xcore.xstage3_xcascode_casb)

set filetype=binary
let vemf = v(emf) - v(gin)
let vout = v(rfout) - v(gout)
write compression.raw vemf vout v(supply) i(vsupply) vce_q1_s1 vcb_q1_s1 vce_q2_s1 vcb_q2_s1
+ vce_q1_s2 vcb_q1_s2 vce_q2_s2 vcb_q2_s2 vce_q1_s3 vcb_q1_s3 vce_q2_s3 vcb_q2_s3
.endc
.end
