* Lumped coil for the matching networks
* rpar holds Q at f0 with the series DC resistance already counted, so the
* coil keeps its Q at f0 while bias current sees only rdc (about 1 mohm per pH).

.subckt coil a b ind=100p q=12 f0=60g
.param xl={2*3.141592653589793*f0*ind}
.param rdc={ind*1e9}
.param rpar={xl/(1/q - rdc/xl)}
Lcoil a mid {ind}
Rdc mid b {rdc}
Rpar a b {rpar}
.ends coil
