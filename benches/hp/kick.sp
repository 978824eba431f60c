* Shurra supply kick: a 40 mA step drawn from VCC at idle, to show the feed's ring decays, high-power variant
.include ../../netlist/shurra_hp.spice
.include ../kick.sp
