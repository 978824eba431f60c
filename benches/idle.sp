* Shurra idle power: VCC and IREF ramped from zero, no drive

.include ../netlist/match_in.spice
.include ../netlist/match_inter.spice
.include ../netlist/match_out.spice
.include ../netlist/shurra.spice
.include env.inc

Xdut rfin rfout vcc iref gin vss1 vss2 vss3 vssdec1 vssdec2 vssdec3 vssb vsub shurra
* 100 ns ramps: slow against every bias time constant, fast against the run
Xenv supply vcc rfin rfout gin gout 0 iref vss1 vss2 vss3 vssdec1 vssdec2 vssdec3 vssb vsub bench_env ramp=100n
Vsupply supply 0 pwl(0 0 100n {vdd})
Rsource rfin gin 50
Rload rfout gout 50

* Rdamp's resistance at this corner, for Q2's base current
Xrdamp_twin rtwin rdamp_twin

.control
set numdgt=10
save supply i(vsupply) rtwin l.xdut.xinter1.xcollector.lcoil#branch l.xdut.xinter2.xcollector.lcoil#branch l.xdut.xout.xchoke.lcoil#branch
+ xdut.xcore.xcore.xstage1_xcascode_mid xdut.xcore.xcore.xstage1_xcascode_ba xdut.xcore.xcore.xstage1_xcascode_bh xdut.xcore.xcore.xstage1_xcascode_casb xdut.xcore.xcore.xstage1_cas
+ xdut.xcore.xcore.xstage2_xcascode_mid xdut.xcore.xcore.xstage2_xcascode_ba xdut.xcore.xcore.xstage2_xcascode_bh xdut.xcore.xcore.xstage2_xcascode_casb xdut.xcore.xcore.xstage2_cas
+ xdut.xcore.xcore.xstage3_xcascode_mid xdut.xcore.xcore.xstage3_xcascode_ba xdut.xcore.xcore.xstage3_xcascode_bh xdut.xcore.xcore.xstage3_xcascode_casb xdut.xcore.xcore.xstage3_cas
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

* Q1 collector-base voltage, the lower of its two end devices, and Q2 base current
let vcb_a = v(xdut.xcore.xcore.xstage1_xcascode_mid) - v(xdut.xcore.xcore.xstage1_xcascode_ba)
let vcb_b = v(xdut.xcore.xcore.xstage1_xcascode_mid) - v(xdut.xcore.xcore.xstage1_xcascode_bh)
let ib_q2 = (v(xdut.xcore.xcore.xstage1_cas) - v(xdut.xcore.xcore.xstage1_xcascode_casb))/rdamp*1e6
meas tran vcb_a1 avg vcb_a from=300n to=400n
meas tran vcb_b1 avg vcb_b from=300n to=400n
meas tran stage1_q2_ib_ua avg ib_q2 from=300n to=400n
let stage1_q1_vcb_v = min(vcb_a1, vcb_b1)

let vcb_a = v(xdut.xcore.xcore.xstage2_xcascode_mid) - v(xdut.xcore.xcore.xstage2_xcascode_ba)
let vcb_b = v(xdut.xcore.xcore.xstage2_xcascode_mid) - v(xdut.xcore.xcore.xstage2_xcascode_bh)
let ib_q2 = (v(xdut.xcore.xcore.xstage2_cas) - v(xdut.xcore.xcore.xstage2_xcascode_casb))/rdamp*1e6
meas tran vcb_a2 avg vcb_a from=300n to=400n
meas tran vcb_b2 avg vcb_b from=300n to=400n
meas tran stage2_q2_ib_ua avg ib_q2 from=300n to=400n
let stage2_q1_vcb_v = min(vcb_a2, vcb_b2)

let vcb_a = v(xdut.xcore.xcore.xstage3_xcascode_mid) - v(xdut.xcore.xcore.xstage3_xcascode_ba)
let vcb_b = v(xdut.xcore.xcore.xstage3_xcascode_mid) - v(xdut.xcore.xcore.xstage3_xcascode_bh)
let ib_q2 = (v(xdut.xcore.xcore.xstage3_cas) - v(xdut.xcore.xcore.xstage3_xcascode_casb))/rdamp*1e6
meas tran vcb_a3 avg vcb_a from=300n to=400n
meas tran vcb_b3 avg vcb_b from=300n to=400n
meas tran stage3_q2_ib_ua avg ib_q2 from=300n to=400n
let stage3_q1_vcb_v = min(vcb_a3, vcb_b3)

let q1_vcb_min_v = min(stage1_q1_vcb_v, min(stage2_q1_vcb_v, stage3_q1_vcb_v))
print stage1_q1_vcb_v stage2_q1_vcb_v stage3_q1_vcb_v q1_vcb_min_v

* Turn-on: from the end of the ramps to the last time a stage current lies
* more than 2 % from its settled value. Three stages each 2 % off move the
* gain by about 0.5 dB.
let ramp_end = 100n
let settled_at = ramp_end
let k = 0
while k lt length(time)
  if time[k] gt ramp_end
    if abs(i1[k] - stage1_ma) gt 0.02*stage1_ma
      let settled_at = time[k]
    end
    if abs(i2[k] - stage2_ma) gt 0.02*stage2_ma
      let settled_at = time[k]
    end
    if abs(i3[k] - stage3_ma) gt 0.02*stage3_ma
      let settled_at = time[k]
    end
  end
  let k = k + 1
end
* a stage still moving at 300 ns leaves no settled value to read
if settled_at lt 290n
  let turnon_ns = (settled_at - ramp_end)*1e9
  print turnon_ns
else
  echo "error: a stage current still moves after 290 ns; no turn-on time"
end
.endc
.end
