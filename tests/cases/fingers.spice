* three fingers of one device in both orientations, one of another drain, a resistor
.subckt fingers vcc iref out other
X1 vcc iref out vcc sg13_hv_pmos ad=0.95p pd=5.38u as=1.7p ps=10.68u w=5u l=1u
X2 out iref vcc vcc sg13_hv_pmos ad=1.7p pd=10.68u as=0.95p ps=5.38u w=5u l=1u
X3 vcc iref out vcc sg13_hv_pmos ad=0.5p pd=2u as=0.5p ps=2u w=5u l=1u
X4 other iref vcc vcc sg13_hv_pmos ad=1p pd=4u as=2p ps=8u w=10u l=1u
X5 out other gnd rppd l=0.7u w=5u
Cw0 out other 1.5f
.ends
