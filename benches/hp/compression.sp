* Shurra compression at 60 GHz: eight available-power steps of 40 cycles from, high-power variant
.include ../../netlist/shurra_hp.spice
.include ../compression.sp
