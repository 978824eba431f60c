* Shurra top level: matching networks around the core, with estimated wire loads
*
* Network values come from netlist/networks.spice (make tune)

* Wire from each RF port at the core's edge to its coil: 20 um of TopMetal2,
* about 0.1 fF/um. The core's own wiring comes from its extraction.
.param cwire={20*0.1f}

.subckt shurra rfin rfout vcc iref gnd gin
Xin rfin b1 bias1 gin match_in lstub1={lstub1} cblock={cblock_in} lseries={lseries_in} lstub2={lstub2}
Xinter1 c1 vccd1 b2 bias2 gnd match_inter lcollector={lcollector1} cseries={cseries1} lbase={lbase2}
Xinter2 c2 vccd2 b3 bias3 gnd match_inter lcollector={lcollector2} cseries={cseries2} lbase={lbase3}
Xout c3 vccd3 rfout gnd match_out lchoke={lchoke} cshunt={cshunt_out} lseries={lseries_out} cblock={cblock_out}
Xcore b1 c1 bias1 vccd1 b2 c2 bias2 vccd2 b3 c3 bias3 vccd3 vcc iref gnd pa_core

* port-to-coil wires
Xwb1 b1 gnd cparasitic c={cwire}
Xwc1 c1 gnd cparasitic c={cwire}
Xwb2 b2 gnd cparasitic c={cwire}
Xwc2 c2 gnd cparasitic c={cwire}
Xwb3 b3 gnd cparasitic c={cwire}
Xwc3 c3 gnd cparasitic c={cwire}
.ends shurra
