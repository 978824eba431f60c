* Combiner: each half's collector choke and harmonic shunt, a series coil
* from each collector to the summing node, a shunt there and the DC block

* zero defaults: the top level passes every value, and a missing one fails.
* riso joins the two collectors, as the Wilkinson's isolation resistor: it
* carries nothing while the halves swing alike, and loads their odd mode.
.subckt match_combine c3 vccd3 c4 vccd4 pad ret lchoke=0 cshunt=0 lbranch=0 csum=0 cblock=0 wiso=0 liso=0
Xchoke3 c3 vccd3 coil ind={lchoke}
Xchoke4 c4 vccd4 coil ind={lchoke}
Xshunt3 c3 ret cap_cmim w={sqrt(cshunt/1.5e-15)*1e-6} l={sqrt(cshunt/1.5e-15)*1e-6}
Xshunt4 c4 ret cap_cmim w={sqrt(cshunt/1.5e-15)*1e-6} l={sqrt(cshunt/1.5e-15)*1e-6}
Xbranch3 c3 sum coil ind={lbranch}
Xbranch4 c4 sum coil ind={lbranch}
Xsum sum ret cap_cmim w={sqrt(csum/1.5e-15)*1e-6} l={sqrt(csum/1.5e-15)*1e-6}
Xblock sum pad cap_cmim w={sqrt(cblock/1.5e-15)*1e-6} l={sqrt(cblock/1.5e-15)*1e-6}
Xiso c3 c4 0 rppd w={wiso} l={liso} b=0
.ends match_combine
