* One gain stage: cascode, replica bias, cascode bias and supply decoupling

.subckt pa_stage b c bias vccd iin_b iin_c vcc gnd
Xcascode b c cas gnd cascode
Xbias iin_b bias gnd bias_mirror
Xcasbias iin_c cas gnd cascode_bias

* supply filter
* 10/1 um rsil: 1.6 ohm (contacts included), 35 mV at stage 3, and it damps the decap against the supply wiring
Xrfeed vcc vccd gnd rsil w=10u l=1u b=0
* 3 pF: 0.9 ohm at 60 GHz
Xcvccd vccd gnd cap_cmim w=44.7u l=44.7u
.ends pa_stage
