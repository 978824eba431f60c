* One gain stage: cascode, replica bias, cascode bias and supply filter

.subckt pa_stage b c bias vccd iin_b iin_c vcc gnd lfeed=1u wdecap=44.7u
Xcascode b c cas gnd cascode
Xbias iin_b bias gnd bias_mirror
Xcasbias iin_c cas gnd cascode_bias

* supply filter
* rsil 10 um wide: 1.6 ohm at 1 um (contacts included), 10 ohm at 13 um
Xrfeed vcc vccd gnd rsil w=10u l={lfeed} b=0
Xcvccd vccd gnd cap_cmim w={wdecap} l={wdecap}
.ends pa_stage
