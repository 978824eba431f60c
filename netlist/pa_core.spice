* Drawn core: three stages, the reference mirror and the VCC decoupling

.subckt pa_core b1 c1 bias1 vccd1 b2 c2 bias2 vccd2 b3 c3 bias3 vccd3 vcc iref
+ vss1 vss2 vss3 vssdec1 vssdec2 vssdec3 vssb vsub
* drivers: 10 ohm feeds into 3 pF, so stage 3's supply current cannot
* reach their collectors through VCC (about 70 and 100 mV dropped); 20 and
* 36 um wide for their heads' contacts
Xstage1 b1 c1 bias1 vccd1 ib1 ic1 vcc vss1 vssdec1 vsub pa_stage wfeed=20u lfeed=27.3u wdecap=44.7u
Xstage2 b2 c2 bias2 vccd2 ib2 ic2 vcc vss2 vssdec2 vsub pa_stage wfeed=36u lfeed=50.1u wdecap=44.7u
* output stage: 1.6 ohm feed, 72 um wide, 30 pF holds the choke's return
Xstage3 b3 c3 bias3 vccd3 ib3 ic3 vcc vss3 vssdec3 vsub pa_stage wfeed=72u lfeed=15.17u wdecap=141.4u
Xmirror vcc iref ib1 ib2 ib3 ic1 ic2 ic3 ref_mirror

* VCC decoupling: 15 pF, with the bond wire's damper beside it
Xcvcc vcc vssb cap_cmim w=100u l=100u
* 30 pF behind 4 ohm, near the feed's characteristic impedance:
* damps the ring of the bond wire against the decoupling
Xcdamp vcc vdamp cap_cmim w=141.4u l=141.4u
Xrdamp vdamp vssb vsub rppd w=60u l=0.65u b=0
.ends pa_core
