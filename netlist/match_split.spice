* Splitter: stage 2's collector coil, then a series cap_cmim and a base coil
* to each half of the output pair

* zero defaults: the top level passes every value, and a missing one fails.
* riso joins the two bases: the pair's odd mode sees half of it to ground,
* while the even mode, which carries the signal, sees none.
.subckt match_split c vccd b3 bias3 b4 bias4 lcollector=0 cseries=0 lbase=0 wiso=0 liso=0
Xcollector c vccd coil ind={lcollector}
Xseries3 c b3 cap_cmim w={sqrt(cseries/1.5e-15)*1e-6} l={sqrt(cseries/1.5e-15)*1e-6}
Xseries4 c b4 cap_cmim w={sqrt(cseries/1.5e-15)*1e-6} l={sqrt(cseries/1.5e-15)*1e-6}
Xbase3 b3 bias3 coil ind={lbase}
Xbase4 b4 bias4 coil ind={lbase}
Xiso b3 b4 0 rppd w={wiso} l={liso} b=0
.ends match_split
