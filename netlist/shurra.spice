* Shurra top level: matching networks around the core, with estimated wire loads
*
* Network values come from a Nelder-Mead search on the whole amplifier's
* S-parameters at typical (schematic, ngspice .sp 1 to 110 GHz): flat |S21|
* near 28 dB from 57 to 64 GHz, S11 below -13 dB, K above 1.5 everywhere,
* every coil 20 pH or more, and stage 3's collector load held at 38 ohm
* (the load-pull choice for slow_cold, see doc/loadpull.md).
*   lstub1       300 pH  resonates the 30 fF pad near 53 GHz and returns RFIN to ground
*   cblock_in    650 fF  DC block; its reactance is part of the series arm
*   lseries_in    20 pH  trims the series arm
*   lstub2        63 pH  shunt at Q1's base of stage 1, feeds bias1
*   lcollector1   46 pH  tunes stage 1's collector (about 45 fF with the wire)
*   cseries1     1.9 pF  DC block, nearly a short at 60 GHz
*   lbase2        27 pH  with lcollector1 sets stage 1's load: a low-Q, wide band
*   lcollector2   52 pH  tunes stage 2's collector
*   cseries2     340 fF  series arm that steps stage 3's input down to stage 2's load
*   lbase3        77 pH  shunt at stage 3's base, feeds bias3
*   lchoke       147 pH  with lseries_out, cblock_out and the pad: 38 ohm at Q2 of stage 3
*   lseries_out   58 pH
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
