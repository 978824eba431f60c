* One gain stage: cascode, replica bias, cascode bias and supply filter

.subckt pa_stage b c bias vccd iin_b iin_c vcc vss vssdec vsub lfeed=1u wdecap=44.7u
Xcascode b c cas vss vsub cascode
Xbias iin_b bias vss vsub bias_mirror
Xcasbias iin_c cas vss vsub cascode_bias

* supply filter, its decap on the decoupling ground at the vccd pin
* rsil 10 um wide: 1.6 ohm at 1 um (contacts included), 10 ohm at 13 um
Xrfeed vcc vccd vsub rsil w=10u l={lfeed} b=0
Xcvccd vccd vssdec cap_cmim w={wdecap} l={wdecap}
.ends pa_stage
