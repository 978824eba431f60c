* Inter-stage match: collector coil, series cap_cmim, base coil

* zero defaults: the top level passes every value, and a missing one fails
.subckt match_inter c vccd b bias lcollector=0 cseries=0 lbase=0
Xcollector c vccd coil ind={lcollector}
Xseries c b cap_cmim w={sqrt(cseries/1.5e-15)*1e-6} l={sqrt(cseries/1.5e-15)*1e-6}
Xbase b bias coil ind={lbase}
.ends match_inter
