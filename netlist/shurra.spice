* Shurra top level: matching networks around the core, with estimated wire loads

.subckt shurra rfin rfout vcc iref gnd
+ lstub1=150p cblock_in=400f lseries_in=100p lstub2=150p
+ lcollector1=120p cseries1=200f lbase2=100p
+ lcollector2=120p cseries2=200f lbase3=100p
+ lchoke=150p lseries_out=80p cblock_out=1p
+ cwire_b=8f cwire_c=8f
Xin rfin b1 bias1 gnd match_in lstub1={lstub1} cblock={cblock_in} lseries={lseries_in} lstub2={lstub2}
Xinter1 c1 vccd1 b2 bias2 gnd match_inter lcollector={lcollector1} cseries={cseries1} lbase={lbase2}
Xinter2 c2 vccd2 b3 bias3 gnd match_inter lcollector={lcollector2} cseries={cseries2} lbase={lbase3}
Xout c3 vccd3 rfout gnd match_out lchoke={lchoke} lseries={lseries_out} cblock={cblock_out}
Xcore b1 c1 bias1 vccd1 b2 c2 bias2 vccd2 b3 c3 bias3 vccd3 vcc iref gnd pa_core

* wire loads at the core's RF ports
Xwb1 b1 gnd cparasitic c={cwire_b}
Xwc1 c1 gnd cparasitic c={cwire_c}
Xwb2 b2 gnd cparasitic c={cwire_b}
Xwc2 c2 gnd cparasitic c={cwire_c}
Xwb3 b3 gnd cparasitic c={cwire_b}
Xwc3 c3 gnd cparasitic c={cwire_c}
.ends shurra
