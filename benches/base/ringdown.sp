* Shurra ring-down: an undriven amplifier kicked at RFIN by one short pulse
.include ../../netlist/shurra.spice
.include ../ringdown.sp
