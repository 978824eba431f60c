* Shurra HBT stress at the rated maximum input, 60 GHz from a 50 ohm EMF, high-power variant
.include ../../netlist/shurra_hp.spice
.include ../stress.sp
