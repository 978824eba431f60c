* Shurra idle power: VCC and IREF ramped from zero, no drive, high-power variant
.include ../../netlist/shurra_hp.spice
.include ../idle.sp
