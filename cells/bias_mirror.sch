v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -420 -370 0 1 {name=p1 lab=iin}
C {devices/iopin.sym} -420 -340 0 1 {name=p2 lab=bias}
C {devices/iopin.sym} -420 -310 0 1 {name=p3 lab=vss}
C {devices/iopin.sym} -420 -280 0 1 {name=p4 lab=sub}
T {two emitters at Q1 density, one eighth of the stage current} -60 110 0 0 0.25 0.25 {}
C {sg13g2_pr/npn13G2.sym} 0 0 0 0 {name=QRa
model=npn13G2
spiceprefix=X
Nx=1}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=iin}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=bra}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=sub}
C {sg13g2_pr/npn13G2.sym} 160 0 0 0 {name=QRb
model=npn13G2
spiceprefix=X
Nx=1}
C {devices/lab_pin.sym} 180 -30 0 1 {name=l5 sig_type=std_logic lab=iin}
C {devices/lab_pin.sym} 140 0 0 0 {name=l6 sig_type=std_logic lab=brb}
C {devices/lab_pin.sym} 180 30 0 1 {name=l7 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 180 0 0 1 {name=l8 sig_type=std_logic lab=sub}
C {sg13g2_pr/rppd.sym} -120 60 0 0 {name=Rra
w=1.56u
l=0.5u
value=128
model=rppd
body=sub
spiceprefix=X
b=0
m=1}
C {devices/lab_pin.sym} -120 30 0 0 {name=l9 sig_type=std_logic lab=iin}
C {devices/lab_pin.sym} -120 90 0 0 {name=l10 sig_type=std_logic lab=bra}
C {sg13g2_pr/rppd.sym} 40 60 0 0 {name=Rrb
w=1.56u
l=0.5u
value=128
model=rppd
body=sub
spiceprefix=X
b=0
m=1}
C {devices/lab_pin.sym} 40 30 0 0 {name=l11 sig_type=std_logic lab=iin}
C {devices/lab_pin.sym} 40 90 0 0 {name=l12 sig_type=std_logic lab=brb}
T {128 ohm each, the base resistor of a Q1 device scaled to the\nreplica's half current: the same drop, and the pair stays two\ndevices in the extraction; 1.56/0.5 um, heads included} -160 150 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 520 -60 0 0 {name=Riso
w=5u
l=0.7u
value=50.3
model=rppd
body=sub
spiceprefix=X
b=0
m=1}
C {devices/lab_pin.sym} 520 -90 0 0 {name=l13 sig_type=std_logic lab=iin}
C {devices/lab_pin.sym} 520 -30 0 0 {name=l14 sig_type=std_logic lab=bias}
T {50 ohm with Cdec keeps most of the RF out of the replica\n5/0.7 um, heads included} 440 -110 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 520 60 0 0 {name=Cdec
model=cap_cmim
w=36.5u
l=36.5u
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 520 30 0 0 {name=l15 sig_type=std_logic lab=bias}
C {devices/lab_pin.sym} 520 90 0 0 {name=l16 sig_type=std_logic lab=vss}
T {2 pF, 1.3 ohm at 60 GHz, at the bias pin where the base coil\nreturns; on the stage's device ground, so the base coil's\nreturn shares no inductance with the collector's} 600 40 0 0 0.25 0.25 {}
