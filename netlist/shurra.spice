* Shurra top level: matching networks around the core, with estimated wire loads
*
* Network values come from netlist/networks.spice (make tune). Node 0 is the
* die's ground plane, where the networks' own vias land; the core's grounds
* and the input pad's ground (gin) are pins, each joined to the plane by its
* own return in the bench environment. The core is pa_core_wired, pa_core
* with the inductance of its lines, which the bench environment gives
* because the extraction holds capacitance only.

* Wire from each RF port at the core's edge to its coil: 20 um of TopMetal2,
* about 0.1 fF/um. The core's own wiring comes from its extraction.
.include match_in.spice
.include match_inter.spice
.include match_out.spice

.param cwire={20*0.1f}

.subckt shurra rfin rfout vcc iref gin vss1 vss2 vss3 vssdec1 vssdec2 vssdec3 vssb vsub
Xin rfin b1 bias1 gin match_in lstub1={lstub1} cblock={cblock_in} lseries={lseries_in} lstub2={lstub2}
Xinter1 c1_damped vccd1 b2 bias2 match_inter lcollector={lcollector1} cseries={cseries1} lbase={lbase2}
Xinter2 c2 vccd2 b3 bias3 match_inter lcollector={lcollector2} cseries={cseries2} lbase={lbase3}
Xout c3 vccd3 rfout 0 match_out lchoke={lchoke} cshunt={cshunt_out} lseries={lseries_out} cblock={cblock_out}
* Stage 1's collector damper, between the core's c1 pin and its network.
* Near 145 GHz the 52 pH collector coil resonates with Q2's collector
* capacitance, where Q2 shows a negative output resistance, and without this
* loss the amplifier oscillates there with no drive at the fast corners.
* 5 ohm at typical and 4.6 ohm at bcs. Stage 1's 12.5 mA at the rated input
* is 0.3 mA per um of its width. Its substrate terminal is on the plane,
* as the die outside the core is; on VSUB, K at fast_hot falls to 1.05.
Xdamp1 c1 c1_damped 0 rppd w=40u l=0.5u b=0

Xcore b1 c1 bias1 vccd1 b2 c2 bias2 vccd2 b3 c3 bias3 vccd3 vcc iref
+ vss1 vss2 vss3 vssdec1 vssdec2 vssdec3 vssb vsub pa_core_wired

* port-to-coil wires
Xwb1 b1 0 cparasitic c={cwire}
Xwc1 c1 0 cparasitic c={cwire}
Xwb2 b2 0 cparasitic c={cwire}
Xwc2 c2 0 cparasitic c={cwire}
Xwb3 b3 0 cparasitic c={cwire}
Xwc3 c3 0 cparasitic c={cwire}
.ends shurra
