* One gain stage: cascode, replica bias, cascode bias and supply filter

.subckt pa_stage b c bias vccd iin_b iin_c vcc vss vssdec vsub wfeed=10u lfeed=1u wdecap=44.7u
Xcascode b c cas vss vsub cascode
Xbias iin_b bias vss vsub bias_mirror
Xcasbias iin_c cas vss vsub cascode_bias

* supply filter, its decap on the decoupling ground at the vccd pin
* rsil of (7 l + 9)/w ohm, l and w in um (its heads included), wide enough
* that each head's contacts carry the stage's current (layout/currents.tcl)
Xrfeed vcc vccd vsub rsil w={wfeed} l={lfeed} b=0
Xcvccd vccd vssdec cap_cmim w={wdecap} l={wdecap}
.ends pa_stage
