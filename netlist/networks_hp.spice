* Matching network values of the high-power variant, from a Nelder-Mead
* search of the S-parameter bench at all five corners on the schematic core
* (flat gain from 57 to 64 GHz, S11 under -13 dB, K over 1.3, mu over 1,
* -3 dB edges outside 55 and 66 GHz, S21 at slow_hot 21 dB or more), started
* from stage 3's networks of the base variant and a combiner set by hand for
* about 26 ohm at each collector; searched again, the combiner held, after
* the feeds of stage 2 and the pair were raised to 20 and 8 ohm

* input match
.param lstub1=71p cblock_in=76f lseries_in=10p lstub2=401p

* inter-stage 1
.param lcollector1=152p cseries1=1715f lbase2=92p

* splitter, its isolation rppd 10 um wide
.param lcollector2=19p cseries2=55f lbase3=155p
.param wiso_split=10u liso_split=1.65u

* combiner, its isolation rppd 10 um wide
.param lchoke=119p cshunt_out=40f lbranch_out=134p csum_out=43f cblock_out=0.5p
.param wiso_out=10u liso_out=1.65u
