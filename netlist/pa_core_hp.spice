* High-power core: two drivers and the output pair, the reference mirror and
* the VCC decoupling

.subckt pa_core_hp b1 c1 bias1 vccd1 b2 c2 bias2 vccd2 b3 c3 bias3 vccd3 b4 c4 bias4 vccd4
+ vcc iref vss1 vss2 vss3 vss4 vssdec1 vssdec2 vssdec3 vssdec4 vssb vsub
* stage 1 as in pa_core
Xstage1 b1 c1 bias1 vccd1 ib1 ic1 vcc vss1 vssdec1 vsub pa_stage wfeed=20u lfeed=27.3u wdecap=44.7u
* stage 2 drives the pair: 20 ohm feed into 30 pF, 0.3 V dropped at idle
Xstage2 b2 c2 bias2 vccd2 ib2 ic2 vcc vss2 vssdec2 vsub pa_stage wfeed=36u lfeed=101.6u wdecap=141.4u
* output pair: each half on stage 3's cell and decoupling, with an 8 ohm
* feed. Its drop grows with the half's current under drive (0.06 V idle,
* 0.4 V at the rated input at fast_cold), which holds the pair within
* ICMAX where a base feed cannot: beta spreads too far across the corners.
Xstage3 b3 c3 bias3 vccd3 ib3 ic3 vcc vss3 vssdec3 vsub pa_stage wfeed=72u lfeed=81u wdecap=141.4u
Xstage4 b4 c4 bias4 vccd4 ib4 ic4 vcc vss4 vssdec4 vsub pa_stage wfeed=72u lfeed=81u wdecap=141.4u
Xmirror vcc iref ib1 ib2 ib3 ib4 ic1 ic2 ic3 ic4 ref_mirror_hp

* VCC decoupling and the bond wire's damper, as in pa_core
Xcvcc vcc vssb cap_cmim w=100u l=100u
Xcdamp vcc vdamp cap_cmim w=141.4u l=141.4u
Xrdamp vdamp vssb vsub rppd w=60u l=0.65u b=0
.ends pa_core_hp
