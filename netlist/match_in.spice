* Input match: double stub with the DC block after the first stub

* zero defaults: the top level passes every value, and a missing one fails.
* ret is the input pad's ground, where the first stub returns
.subckt match_in pad b bias ret lstub1=0 cblock=0 lseries=0 lstub2=0
Xstub1 pad ret coil ind={lstub1}
Xblock pad mid cap_cmim w={sqrt(cblock/1.5e-15)*1e-6} l={sqrt(cblock/1.5e-15)*1e-6}
Xseries mid b coil ind={lseries}
Xstub2 b bias coil ind={lstub2}
.ends match_in
