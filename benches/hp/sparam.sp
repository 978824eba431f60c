* Shurra S-parameters, 50 ohm ports at the pads, high-power variant
.include ../../netlist/shurra_hp.spice
.include ../sparam.sp
