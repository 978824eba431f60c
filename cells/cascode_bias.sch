v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -420 -370 0 1 {name=p1 lab=iin}
C {devices/iopin.sym} -420 -340 0 1 {name=p2 lab=cas}
C {devices/iopin.sym} -420 -310 0 1 {name=p3 lab=gnd}
T {Vbe multiplier: holds cas near 2.2 Vbe, so Q1 idles with its\ncollector-base voltage above zero at every corner, and sinks\nthe reversed base current of Q2 with a low output resistance} -60 -250 0 0 0.25 0.25 {}
C {sg13g2_pr/npn13G2.sym} 0 0 0 0 {name=QM
model=npn13G2
spiceprefix=X
Nx=1}
N 20 0 60 0 {lab=}
N 60 0 60 50 {lab=}
C {devices/lab_pin.sym} 60 50 0 1 {name=l1 sig_type=std_logic lab=gnd}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l2 sig_type=std_logic lab=iin}
C {devices/lab_pin.sym} -20 0 0 0 {name=l3 sig_type=std_logic lab=mb}
C {devices/lab_pin.sym} 20 30 0 1 {name=l4 sig_type=std_logic lab=gnd}
T {22 k over 15.7 k, ratio 1.40; 0.5 um wide, heads included} -330 -120 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} -200 -60 0 0 {name=R1
w=0.5u
l=42u
value=21.9k
model=rppd
body=gnd
spiceprefix=X
b=0
m=1}
C {devices/lab_pin.sym} -200 -90 0 0 {name=l5 sig_type=std_logic lab=iin}
C {devices/lab_pin.sym} -200 -30 0 0 {name=l6 sig_type=std_logic lab=mb}
C {sg13g2_pr/rppd.sym} -200 60 0 0 {name=R2
w=0.5u
l=30u
value=15.7k
model=rppd
body=gnd
spiceprefix=X
b=0
m=1}
C {devices/lab_pin.sym} -200 30 0 0 {name=l7 sig_type=std_logic lab=mb}
C {devices/lab_pin.sym} -200 90 0 0 {name=l8 sig_type=std_logic lab=gnd}
T {50 ohm with Cdec keeps RF out of the multiplier\n5/0.7 um, heads included} 440 -110 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 520 -60 0 0 {name=Riso
w=5u
l=0.7u
value=50.3
model=rppd
body=gnd
spiceprefix=X
b=0
m=1}
C {devices/lab_pin.sym} 520 -90 0 0 {name=l9 sig_type=std_logic lab=iin}
C {devices/lab_pin.sym} 520 -30 0 0 {name=l10 sig_type=std_logic lab=cas}
T {2 pF, 1.3 ohm at 60 GHz} 600 40 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 520 60 0 0 {name=Cdec
model=cap_cmim
w=36.5u
l=36.5u
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 520 30 0 0 {name=l11 sig_type=std_logic lab=cas}
C {devices/lab_pin.sym} 520 90 0 0 {name=l12 sig_type=std_logic lab=gnd}
