v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {50 ohm with Cdec keeps RF out of QR
5/0.7 um, heads included} 160 -70 0 0 0.25 0.25 {}
T {2 pF, 1.3 ohm at 60 GHz} 240 100 0 0 0.25 0.25 {}
T {one emitter at Q1's density
Q1 carries 16 times QR} -220 130 0 0 0.25 0.25 {}
N 20 0 60 0 {lab=}
N 60 0 60 50 {lab=}
N 20 -60 20 -30 {lab=iin}
N -50 -60 20 -60 {lab=iin}
N -50 -60 -50 0 {lab=iin}
N -50 0 -20 0 {lab=iin}
N 20 -100 20 -60 {lab=iin}
N 20 30 20 90 {lab=gnd}
N 20 -100 520 -100 {lab=iin}
N 520 -100 520 -90 {lab=iin}
N 520 -30 520 10 {lab=bias}
N 520 10 520 30 {lab=bias}
N 520 10 680 10 {lab=bias}
N 520 90 520 130 {lab=gnd}
C {devices/iopin.sym} -300 -250 0 1 {name=p1 lab=iin}
C {devices/iopin.sym} -300 -220 0 1 {name=p2 lab=bias}
C {devices/iopin.sym} -300 -190 0 1 {name=p3 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 0 0 0 0 {name=QR
model=npn13G2
spiceprefix=X
Nx=1}
C {devices/lab_pin.sym} 60 50 0 1 {name=l1 sig_type=std_logic lab=gnd}
C {devices/lab_pin.sym} 20 -100 0 0 {name=l2 sig_type=std_logic lab=iin}
C {devices/lab_pin.sym} 20 90 0 1 {name=l3 sig_type=std_logic lab=gnd}
C {sg13g2_pr/rppd.sym} 520 -60 0 0 {name=Riso
w=5u
l=0.7u
value=50.3
model=rppd
body=gnd
spiceprefix=X
b=0
m=1}
C {devices/lab_pin.sym} 680 10 0 1 {name=l4 sig_type=std_logic lab=bias}
C {sg13g2_pr/cap_cmim.sym} 520 60 0 0 {name=Cdec
model=cap_cmim
w=36.5u
l=36.5u
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 520 130 0 1 {name=l5 sig_type=std_logic lab=gnd}
