* Output match: collector choke, then a low-pass section made of a series coil and the pad

* zero defaults: the top level passes every value, and a missing one fails
.subckt match_out c vccd pad gnd lchoke=0 lseries=0 cblock=0
Xchoke c vccd coil ind={lchoke}
Xseries c mid coil ind={lseries}
Xblock mid pad cap_cmim w={sqrt(cblock/1.5e-15)*1e-6} l={sqrt(cblock/1.5e-15)*1e-6}
.ends match_out
