* Line and return inductances of the high-power core (pH), estimated until it
* is drawn: each stage's are the drawn base core's (layout/pa_core.tcl,
* make layout of 2026-12-23), each half of the pair takes stage 3's.
* The pair's device and decoupling pins are bands along both halves, so
* their own share (lret_vss3, lret_vssdec3) is none and each half's run to
* them is lrun_vss and lrun_vssdec.
.param lline_b1=46.12p lline_c1=2.78p lline_bias1=0.76p lline_vccd1=1.89p
.param lret_vss1=2.95p lret_vssdec1=2.12p
.param lline_b2=46.12p lline_c2=2.78p lline_bias2=0.76p lline_vccd2=1.89p
.param lret_vss2=2.95p lret_vssdec2=2.12p
.param lline_b3=46.12p lline_c3=2.78p lline_bias3=0.76p lline_vccd3=1.89p
.param lline_b4=46.12p lline_c4=2.78p lline_bias4=0.76p lline_vccd4=1.89p
.param lrun_vss=2.95p lrun_vssdec=1.86p
.param lret_vss3=0 lret_vssdec3=0
.param lline_vcc=1.80p lret_vsub=586.47p lret_vssb=0
