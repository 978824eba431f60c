* Output match: collector choke, then a low-pass section made of a series coil and the pad

.subckt match_out c vccd pad gnd lchoke=150p lseries=64p cblock=1p
Xchoke c vccd coil ind={lchoke}
Xseries c mid coil ind={lseries}
Xblock mid pad cap_cmim w={sqrt(cblock/1.5e-15)*1e-6} l={sqrt(cblock/1.5e-15)*1e-6}
.ends match_out
