* Shurra compression at 60 GHz: eight available-power steps of 40 cycles from
.include ../../netlist/shurra.spice
.include ../compression.sp
