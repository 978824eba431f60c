v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -420 -370 0 1 {name=p1 lab=iin}
C {devices/iopin.sym} -420 -340 0 1 {name=p2 lab=cas}
C {devices/iopin.sym} -420 -310 0 1 {name=p3 lab=vss}
C {devices/iopin.sym} -420 -280 0 1 {name=p4 lab=sub}
T {two stacked Vbe multipliers hold cas near 2.3 Vbe, so Q1 idles with\nits collector-base voltage above zero at every corner, while each\nmultiplier sits near 1.15 Vbe, under BVCEO; together they sink Q2's\nreversed base current with a low output resistance} -60 -290 0 0 0.25 0.25 {}
C {sg13g2_pr/npn13G2.sym} 0 -60 0 0 {name=QMa
model=npn13G2
spiceprefix=X
Nx=1}
C {devices/lab_pin.sym} 20 -90 0 1 {name=l1 sig_type=std_logic lab=iin}
C {devices/lab_pin.sym} -20 -60 0 0 {name=l2 sig_type=std_logic lab=mba}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l3 sig_type=std_logic lab=mm}
C {devices/lab_pin.sym} 20 -60 0 1 {name=l4 sig_type=std_logic lab=sub}
C {sg13g2_pr/rppd.sym} -200 -120 0 0 {name=R1a
w=0.5u
l=5u
value=2.74k
model=rppd
body=sub
spiceprefix=X
b=0
m=1}
C {devices/lab_pin.sym} -200 -150 0 0 {name=l5 sig_type=std_logic lab=iin}
C {devices/lab_pin.sym} -200 -90 0 0 {name=l6 sig_type=std_logic lab=mba}
C {sg13g2_pr/rppd.sym} -200 -20 0 0 {name=R2a
w=0.5u
l=30u
value=15.7k
model=rppd
body=sub
spiceprefix=X
b=0
m=1}
C {devices/lab_pin.sym} -200 -50 0 0 {name=l7 sig_type=std_logic lab=mba}
C {devices/lab_pin.sym} -200 10 0 0 {name=l8 sig_type=std_logic lab=mm}
C {sg13g2_pr/npn13G2.sym} 0 120 0 0 {name=QMb
model=npn13G2
spiceprefix=X
Nx=1}
C {devices/lab_pin.sym} 20 90 0 1 {name=l9 sig_type=std_logic lab=mm}
C {devices/lab_pin.sym} -20 120 0 0 {name=l10 sig_type=std_logic lab=mbb}
C {devices/lab_pin.sym} 20 150 0 1 {name=l11 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 120 0 1 {name=l12 sig_type=std_logic lab=sub}
C {sg13g2_pr/rppd.sym} -200 60 0 0 {name=R1b
w=0.5u
l=5u
value=2.74k
model=rppd
body=sub
spiceprefix=X
b=0
m=1}
C {devices/lab_pin.sym} -200 30 0 0 {name=l13 sig_type=std_logic lab=mm}
C {devices/lab_pin.sym} -200 90 0 0 {name=l14 sig_type=std_logic lab=mbb}
C {sg13g2_pr/rppd.sym} -200 160 0 0 {name=R2b
w=0.5u
l=30u
value=15.7k
model=rppd
body=sub
spiceprefix=X
b=0
m=1}
C {devices/lab_pin.sym} -200 130 0 0 {name=l15 sig_type=std_logic lab=mbb}
C {devices/lab_pin.sym} -200 190 0 0 {name=l16 sig_type=std_logic lab=vss}
T {2.74 k over 15.7 k, ratio 0.175; 0.5 um wide, heads included} -330 220 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 160 60 0 0 {name=Cmm
model=cap_cmim
w=25.81u
l=25.81u
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 160 30 0 0 {name=l17 sig_type=std_logic lab=mm}
C {devices/lab_pin.sym} 160 90 0 0 {name=l18 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 160 -120 0 0 {name=Ctop
model=cap_cmim
w=25.81u
l=25.81u
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 160 -150 0 0 {name=l19 sig_type=std_logic lab=iin}
C {devices/lab_pin.sym} 160 -90 0 0 {name=l20 sig_type=std_logic lab=vss}
T {1 pF at the middle node and at the top hold the stack: without\nthem the RF on cas at the rated input swung QMa to 1.5 V\ncollector-emitter, and with the middle one alone to 1.31 V} 220 40 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 520 -60 0 0 {name=Riso
w=5u
l=0.7u
value=50.3
model=rppd
body=sub
spiceprefix=X
b=0
m=1}
C {devices/lab_pin.sym} 520 -90 0 0 {name=l21 sig_type=std_logic lab=iin}
C {devices/lab_pin.sym} 520 -30 0 0 {name=l22 sig_type=std_logic lab=cas}
T {50 ohm with Cdec keeps RF out of the multipliers\n5/0.7 um, heads included} 440 -110 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 520 60 0 0 {name=Cdec
model=cap_cmim
w=36.5u
l=36.5u
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 520 30 0 0 {name=l23 sig_type=std_logic lab=cas}
C {devices/lab_pin.sym} 520 90 0 0 {name=l24 sig_type=std_logic lab=vss}
T {2 pF, 1.3 ohm at 60 GHz} 600 40 0 0 0.25 0.25 {}
