* Shurra top level: matching networks around the core, with estimated wire loads
*
* Network values from a Nelder-Mead search on the whole amplifier's
* S-parameters at typical, with stage 3's collector load held at the
* load-pull choice (about 55 ohm, doc/loadpull.md)
*   lstub1       300 pH  resonates the 30 fF pad near 53 GHz, grounds RFIN
*   cblock_in      2 pF  DC block
*   lseries_in    25 pH  trims the series arm
*   lstub2        72 pH  shunt at stage 1's base, feeds bias1
*   lcollector1   28 pH  low, so stage 1 sees a wide, low-Q load
*   cseries1     690 fF  series arm of the first step-down
*   lbase2        36 pH  shunt at stage 2's base, feeds bias2
*   lcollector2   49 pH
*   cseries2     530 fF
*   lbase3        72 pH  shunt at stage 3's base, feeds bias3
*   lchoke       300 pH  mostly a feed; lseries_out tunes out Q2's capacitance
*   lseries_out  133 pH  with the block and the pad: 55 ohm at Q2 of stage 3
*   cblock_out     1 pF  DC block

.subckt shurra rfin rfout vcc iref gnd
+ lstub1=300p cblock_in=2p lseries_in=25p lstub2=72p
+ lcollector1=28p cseries1=690f lbase2=36p
+ lcollector2=49p cseries2=530f lbase3=72p
+ lchoke=300p lseries_out=133p cblock_out=1p
+ cwire_b=8f cwire_c=8f
Xin rfin b1 bias1 gnd match_in lstub1={lstub1} cblock={cblock_in} lseries={lseries_in} lstub2={lstub2}
Xinter1 c1 vccd1 b2 bias2 gnd match_inter lcollector={lcollector1} cseries={cseries1} lbase={lbase2}
Xinter2 c2 vccd2 b3 bias3 gnd match_inter lcollector={lcollector2} cseries={cseries2} lbase={lbase3}
Xout c3 vccd3 rfout gnd match_out lchoke={lchoke} lseries={lseries_out} cblock={cblock_out}
Xcore b1 c1 bias1 vccd1 b2 c2 bias2 vccd2 b3 c3 bias3 vccd3 vcc iref gnd pa_core

* wire loads at the core's RF ports, estimated at 8 fF each; they drop out
* once the extracted pa_core carries its own
Xwb1 b1 gnd cparasitic c={cwire_b}
Xwc1 c1 gnd cparasitic c={cwire_c}
Xwb2 b2 gnd cparasitic c={cwire_b}
Xwc2 c2 gnd cparasitic c={cwire_c}
Xwb3 b3 gnd cparasitic c={cwire_b}
Xwc3 c3 gnd cparasitic c={cwire_c}
.ends shurra
