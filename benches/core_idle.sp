* pa_core alone at idle: bases closed to their bias and collectors to their vccd by the coils

.include env.inc

Xcore b1 c1 bias1 vccd1 b2 c2 bias2 vccd2 b3 c3 bias3 vccd3 vcc iref
+ vss1 vss2 vss3 vssdec1 vssdec2 vssdec3 vssb vsub pa_core
Xreturns vss1 vss2 vss3 vssdec1 vssdec2 vssdec3 vssb vsub core_returns

* the coils that carry DC, as the matching networks place them
Xbase1 b1 bias1 coil ind={lstub2}
Xbase2 b2 bias2 coil ind={lbase2}
Xbase3 b3 bias3 coil ind={lbase3}
Xcollector1 c1 vccd1 coil ind={lcollector1}
Xcollector2 c2 vccd2 coil ind={lcollector2}
Xcollector3 c3 vccd3 coil ind={lchoke}

* supply through the bond wire, IREF drawn by the bench's source; both
* ramped over 100 ns so the bias is seen to come up
Xfeed supply vcc supply_feed
Vsupply supply 0 pwl(0 0 100n {vdd})
Xiref iref iref_source ramp=100n

.control
set numdgt=10
save supply i(vsupply) l.xcollector1.lcoil#branch l.xcollector2.lcoil#branch l.xcollector3.lcoil#branch
tran 1n 400n

let p_vcc = -v(supply)*i(vsupply)*1000
meas tran pdc_mw avg p_vcc from=300n to=400n

* stage currents in the collector coils, which run from c to vccd
let i1 = -l.xcollector1.lcoil#branch*1000
let i2 = -l.xcollector2.lcoil#branch*1000
let i3 = -l.xcollector3.lcoil#branch*1000
meas tran stage1_ma avg i1 from=300n to=400n
meas tran stage2_ma avg i2 from=300n to=400n
meas tran stage3_ma avg i3 from=300n to=400n
.endc
.end
