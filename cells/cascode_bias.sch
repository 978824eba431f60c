v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {50 ohm with Cdec keeps RF out of the stack
5/0.7 um, heads included} 160 -170 0 0 0.25 0.25 {}
T {2 pF, 1.3 ohm at 60 GHz} 240 0 0 0 0.25 0.25 {}
T {one emitter each, about 2 Vbe at 150 uA} -220 190 0 0 0.25 0.25 {}
N 20 -100 60 -100 {lab=}
N 60 -100 60 -50 {lab=}
N 20 -160 20 -130 {lab=iin}
N -50 -160 20 -160 {lab=iin}
N -50 -160 -50 -100 {lab=iin}
N -50 -100 -20 -100 {lab=iin}
N 20 60 60 60 {lab=}
N 60 60 60 110 {lab=}
N 20 0 20 30 {lab=mid}
N -50 0 20 0 {lab=mid}
N -50 0 -50 60 {lab=mid}
N -50 60 -20 60 {lab=mid}
N 20 -200 20 -160 {lab=iin}
N 20 -70 20 0 {lab=mid}
N 20 90 20 150 {lab=gnd}
N 20 -200 520 -200 {lab=iin}
N 520 -200 520 -190 {lab=iin}
N 520 -130 520 -90 {lab=cas}
N 520 -90 520 -70 {lab=cas}
N 520 -90 680 -90 {lab=cas}
N 520 -10 520 30 {lab=gnd}
C {devices/iopin.sym} -300 -350 0 1 {name=p1 lab=iin}
C {devices/iopin.sym} -300 -320 0 1 {name=p2 lab=cas}
C {devices/iopin.sym} -300 -290 0 1 {name=p3 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 0 -100 0 0 {name=QD1
model=npn13G2
spiceprefix=X
Nx=1}
C {devices/lab_pin.sym} 60 -50 0 1 {name=l1 sig_type=std_logic lab=gnd}
C {sg13g2_pr/npn13G2.sym} 0 60 0 0 {name=QD2
model=npn13G2
spiceprefix=X
Nx=1}
C {devices/lab_pin.sym} 60 110 0 1 {name=l2 sig_type=std_logic lab=gnd}
C {devices/lab_pin.sym} 20 -200 0 0 {name=l3 sig_type=std_logic lab=iin}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l4 sig_type=std_logic lab=mid}
C {devices/lab_pin.sym} 20 150 0 1 {name=l5 sig_type=std_logic lab=gnd}
C {sg13g2_pr/rppd.sym} 520 -160 0 0 {name=Riso
w=5u
l=0.7u
value=50.3
model=rppd
body=gnd
spiceprefix=X
b=0
m=1}
C {devices/lab_pin.sym} 680 -90 0 1 {name=l6 sig_type=std_logic lab=cas}
C {sg13g2_pr/cap_cmim.sym} 520 -40 0 0 {name=Cdec
model=cap_cmim
w=36.5u
l=36.5u
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 520 30 0 1 {name=l7 sig_type=std_logic lab=gnd}
