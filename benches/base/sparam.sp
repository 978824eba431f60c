* Shurra S-parameters, 50 ohm ports at the pads
.include ../../netlist/shurra.spice
.include ../sparam.sp
