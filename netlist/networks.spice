* Matching network values of Shurra
* Written by make tune (scripts/tune.tcl); the output match (lchoke,
* cshunt_out, lseries_out) was then set by hand around the collector shunt,
* because the search scores small-signal figures only (doc/design_notes.md).

* input match
.param lstub1=287p cblock_in=2p lseries_in=26p lstub2=76p

* inter-stage 1
.param lcollector1=24p cseries1=710f lbase2=31p

* inter-stage 2
.param lcollector2=55p cseries2=599f lbase3=75p

* output match
.param lchoke=65p cshunt_out=90f lseries_out=130p cblock_out=1p
