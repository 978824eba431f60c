* Shurra idle power: VCC and IREF ramped from zero, no drive
.include ../../netlist/shurra.spice
.include ../idle.sp
