* Shurra supply kick: a 40 mA step drawn from VCC at idle, to show the feed's ring decays
.include ../../netlist/shurra.spice
.include ../kick.sp
