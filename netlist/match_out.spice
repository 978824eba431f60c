* Output match: collector choke, then a low-pass section made of a series coil and the pad

* zero defaults: the top level passes every value, and a missing one fails.
* ret is where the shunt cap's vias meet the die's plane
.subckt match_out c vccd pad ret lchoke=0 cshunt=0 lseries=0 cblock=0
Xchoke c vccd coil ind={lchoke}
* shunt cap at the collector: low impedance at the harmonics, which would
* otherwise lift Q2's collector peak far above VCC plus the fundamental
Xshunt c ret cap_cmim w={sqrt(cshunt/1.5e-15)*1e-6} l={sqrt(cshunt/1.5e-15)*1e-6}
Xseries c mid coil ind={lseries}
Xblock mid pad cap_cmim w={sqrt(cblock/1.5e-15)*1e-6} l={sqrt(cblock/1.5e-15)*1e-6}
.ends match_out
