* Shurra bench environment: the chip's supply feed, port grounds, pads and reference
*
* Every bench of the whole amplifier instantiates this once. Node 0 is the
* core's ground plane; supply is the ideal source the bench provides.

.subckt bench_env supply vcc rfin rfout gin gout gret iref ramp=0

Xfeed supply vcc supply_feed

* each RF port's pad ground, joined to the core's plane through the pad vias;
* gret is 0 except where a bench inserts a shared return
Lgin gin gin_via 10p
Rgin gin_via gret 20m
Lgout gout gout_via 10p
Rgout gout_via gret 20m

* pad capacitance at both RF pads
Xpadin rfin gin cparasitic c=30f
Xpadout rfout gout cparasitic c=30f

Xiref iref iref_source ramp={ramp}
.ends bench_env

* VCC's bond wire from the ideal supply, no closer off-chip decoupling
.subckt supply_feed supply vcc
Lbond supply bond 1n
Rbond bond vcc 0.2
.ends supply_feed

* IREF: 100 uA drawn out at 27 C, rising as absolute temperature to the 1.5;
* ramp > 0 brings it up from zero with the supply
.subckt iref_source iref ramp=0
Biref iref 0 I = 100u*pow((temper+273.15)/300.15, 1.5)*(ramp > 0 ? min(time/ramp, 1) : 1)
Rref iref 0 10meg
.ends iref_source

* Twin of Rdamp (cells/cascode.sch, cas to casb), held at 1 mA so that a bench
* reads this corner's resistance at node r: the extracted core joins Q2's
* halves and drops their names, so Q2's base current is read across Rdamp
.subckt rdamp_twin r
Xtwin r 0 0 rppd w=10u l=0.89u b=0
Itwin 0 r 1m
.ends rdamp_twin
