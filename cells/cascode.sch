v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Q2 common base, base held by cas} -40 -420 0 0 0.3 0.3 {}
T {same 16 emitters as Q1 hold Q1 near Vcb = 0} -40 -385 0 0 0.25 0.25 {}
T {Q1 common emitter} -40 130 0 0 0.3 0.3 {}
T {16 emitters, about 1.4 mA each at 22 mA in stage 3
two Nx = 8 per device keep the model inside Nx 1 to 10} -40 165 0 0 0.25 0.25 {}
T {30 ohm damps the stack's 2 pF decap; 10/0.89 um, heads included} -820 -150 0 0 0.25 0.25 {}
T {local 1 pF at Q2's base: without it the 30 ohm
gives Q2 a negative output conductance from 19 to 75 GHz
25.8 x 25.8 um} -820 -110 0 0 0.25 0.25 {}
T {16 ohm base resistor per half (8 ohm per stage):
sets each stage's gain near 9 dB and the input Q near 1
for the 52 to 70 GHz band; 12.5/0.5 um, heads included} -520 120 0 0 0.25 0.25 {}
N 20 -170 60 -170 {lab=}
N 60 -170 60 -120 {lab=}
N 20 0 60 0 {lab=}
N 60 0 60 50 {lab=}
N 20 -140 20 -90 {lab=mid}
N 20 -90 20 -30 {lab=mid}
N 20 -250 20 -200 {lab=c}
N 20 30 20 90 {lab=gnd}
N -60 0 -20 0 {lab=ba}
N 280 -170 320 -170 {lab=}
N 320 -170 320 -120 {lab=}
N 280 0 320 0 {lab=}
N 320 0 320 50 {lab=}
N 280 -140 280 -90 {lab=mid}
N 280 -90 280 -30 {lab=mid}
N 280 -250 280 -200 {lab=c}
N 280 30 280 90 {lab=gnd}
N 200 0 240 0 {lab=bb}
N 20 -90 280 -90 {lab=mid}
N 20 -250 280 -250 {lab=c}
N 280 -250 340 -250 {lab=c}
N -240 -200 -240 -170 {lab=casb}
N -240 -170 -20 -170 {lab=casb}
N 200 -170 240 -170 {lab=casb}
N -240 -300 -240 -260 {lab=cas}
C {devices/iopin.sym} -420 -330 0 1 {name=p1 lab=b}
C {devices/iopin.sym} -420 -300 0 1 {name=p2 lab=c}
C {devices/iopin.sym} -420 -270 0 1 {name=p3 lab=cas}
C {devices/iopin.sym} -420 -240 0 1 {name=p4 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 0 -170 0 0 {name=Q2a
model=npn13G2
spiceprefix=X
Nx=8}
C {devices/lab_pin.sym} 60 -120 0 1 {name=l1 sig_type=std_logic lab=gnd}
C {sg13g2_pr/npn13G2.sym} 0 0 0 0 {name=Q1a
model=npn13G2
spiceprefix=X
Nx=8}
C {devices/lab_pin.sym} 60 50 0 1 {name=l2 sig_type=std_logic lab=gnd}
C {devices/lab_pin.sym} 20 90 0 1 {name=l3 sig_type=std_logic lab=gnd}
C {devices/lab_pin.sym} -60 0 0 0 {name=l4 sig_type=std_logic lab=ba}
C {sg13g2_pr/npn13G2.sym} 260 -170 0 0 {name=Q2b
model=npn13G2
spiceprefix=X
Nx=8}
C {devices/lab_pin.sym} 320 -120 0 1 {name=l5 sig_type=std_logic lab=gnd}
C {sg13g2_pr/npn13G2.sym} 260 0 0 0 {name=Q1b
model=npn13G2
spiceprefix=X
Nx=8}
C {devices/lab_pin.sym} 320 50 0 1 {name=l6 sig_type=std_logic lab=gnd}
C {devices/lab_pin.sym} 280 90 0 1 {name=l7 sig_type=std_logic lab=gnd}
C {devices/lab_pin.sym} 200 0 0 0 {name=l8 sig_type=std_logic lab=bb}
C {devices/lab_pin.sym} 340 -250 0 1 {name=l9 sig_type=std_logic lab=c}
C {devices/lab_pin.sym} 20 -90 0 0 {name=l10 sig_type=std_logic lab=mid}
C {devices/lab_pin.sym} -240 -170 0 0 {name=l11 sig_type=std_logic lab=casb}
C {devices/lab_pin.sym} 200 -170 0 0 {name=l12 sig_type=std_logic lab=casb}
C {sg13g2_pr/rppd.sym} -240 -230 0 0 {name=Rdamp
w=10u
l=0.89u
value=30.1
model=rppd
body=gnd
spiceprefix=X
b=0
m=1}
C {devices/lab_pin.sym} -240 -300 0 0 {name=l13 sig_type=std_logic lab=cas}
C {sg13g2_pr/rppd.sym} -150 0 0 0 {name=Rba
w=12.5u
l=0.5u
value=16
model=rppd
body=gnd
spiceprefix=X
b=0
m=1}
C {devices/lab_pin.sym} -150 -30 0 0 {name=l14 sig_type=std_logic lab=b}
C {devices/lab_pin.sym} -150 30 0 0 {name=l15 sig_type=std_logic lab=ba}
C {sg13g2_pr/rppd.sym} 130 0 0 0 {name=Rbb
w=12.5u
l=0.5u
value=16
model=rppd
body=gnd
spiceprefix=X
b=0
m=1}
C {devices/lab_pin.sym} 130 -30 0 0 {name=l16 sig_type=std_logic lab=b}
C {devices/lab_pin.sym} 130 30 0 0 {name=l17 sig_type=std_logic lab=bb}
C {sg13g2_pr/cap_cmim.sym} -330 -140 0 0 {name=Cb
model=cap_cmim
w=25.8u
l=25.8u
m=1
spiceprefix=X}
C {devices/lab_pin.sym} -330 -170 0 0 {name=l18 sig_type=std_logic lab=casb}
C {devices/lab_pin.sym} -330 -110 0 0 {name=l19 sig_type=std_logic lab=gnd}
