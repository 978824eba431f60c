* Shurra high-power top level: the output pair split from stage 2 and
* combined into RFOUT, with estimated wire loads
*
* The die's pins are those of the base top level. Both halves of the pair
* return to VSS3 and VSSDEC3, which run along both halves' top edge; each
* half's run to them is in pa_core_hp_wired (benches/env.inc).

.include match_in.spice
.include match_inter.spice
.include match_split.spice
.include match_combine.spice

.param cwire={20*0.1f}


.subckt shurra rfin rfout vcc iref gin vss1 vss2 vss3 vssdec1 vssdec2 vssdec3 vssb vsub
Xin rfin b1 bias1 gin match_in lstub1={lstub1} cblock={cblock_in} lseries={lseries_in} lstub2={lstub2}
Xinter1 c1 vccd1 b2 bias2 match_inter lcollector={lcollector1} cseries={cseries1} lbase={lbase2}
Xinter2 c2 vccd2 b3 bias3 b4 bias4 match_split lcollector={lcollector2} cseries={cseries2} lbase={lbase3}
+ wiso={wiso_split} liso={liso_split}
Xout c3 vccd3 c4 vccd4 rfout 0 match_combine lchoke={lchoke} cshunt={cshunt_out} lbranch={lbranch_out}
+ csum={csum_out} cblock={cblock_out} wiso={wiso_out} liso={liso_out}
Xcore b1 c1 bias1 vccd1 b2 c2 bias2 vccd2 b3 c3 bias3 vccd3 b4 c4 bias4 vccd4 vcc iref
+ vss1 vss2 vss3 vssdec1 vssdec2 vssdec3 vssb vsub pa_core_hp_wired

* port-to-coil wires
Xwb1 b1 0 cparasitic c={cwire}
Xwc1 c1 0 cparasitic c={cwire}
Xwb2 b2 0 cparasitic c={cwire}
Xwc2 c2 0 cparasitic c={cwire}
Xwb3 b3 0 cparasitic c={cwire}
Xwc3 c3 0 cparasitic c={cwire}
Xwb4 b4 0 cparasitic c={cwire}
Xwc4 c4 0 cparasitic c={cwire}
.ends shurra
