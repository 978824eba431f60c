* Shurra HBT stress at the rated maximum input, 60 GHz from a 50 ohm EMF
.include ../../netlist/shurra.spice
.include ../stress.sp
