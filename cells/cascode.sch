v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Q2 common base, base held by cas} -40 -460 0 0 0.3 0.3 {}
T {two Nx = 8, 16 emitters in all} -40 -425 0 0 0.25 0.25 {}
T {Q1 common emitter} -40 150 0 0 0.3 0.3 {}
T {eight Nx = 2, 16 emitters in all, against two replica emitters:\nmore, smaller instances average the 10% area mismatch} -40 185 0 0 0.25 0.25 {}
T {30 ohm damps the stack decap; 10/0.89 um, heads included} -820 -190 0 0 0.25 0.25 {}
T {local 2 pF at Q2 base keeps its output conductance\npositive from 1 to 110 GHz at fast_cold; two 25.81 um\nhalves, one beside each Q2 half} -820 -150 0 0 0.25 0.25 {}
T {16 ohm per group of four (8 ohm per stage): sets each stage\nnear 9 dB and widens the input; 12.5/0.5 um, heads included} -620 120 0 0 0.25 0.25 {}
C {devices/iopin.sym} -420 -370 0 1 {name=p1 lab=b}
C {devices/iopin.sym} -420 -340 0 1 {name=p2 lab=c}
C {devices/iopin.sym} -420 -310 0 1 {name=p3 lab=cas}
C {devices/iopin.sym} -420 -280 0 1 {name=p4 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 0 -170 0 0 {name=Q2a
model=npn13G2
spiceprefix=X
Nx=8}
N 20 -170 60 -170 {lab=}
N 60 -170 60 -120 {lab=}
C {devices/lab_pin.sym} 60 -120 0 1 {name=l1 sig_type=std_logic lab=gnd}
C {devices/lab_pin.sym} 20 -200 0 1 {name=l2 sig_type=std_logic lab=c}
C {devices/lab_pin.sym} 20 -140 0 1 {name=l3 sig_type=std_logic lab=mid}
C {devices/lab_pin.sym} -20 -170 0 0 {name=l4 sig_type=std_logic lab=casb}
C {sg13g2_pr/npn13G2.sym} 260 -170 0 0 {name=Q2b
model=npn13G2
spiceprefix=X
Nx=8}
N 280 -170 320 -170 {lab=}
N 320 -170 320 -120 {lab=}
C {devices/lab_pin.sym} 320 -120 0 1 {name=l5 sig_type=std_logic lab=gnd}
C {devices/lab_pin.sym} 280 -200 0 1 {name=l6 sig_type=std_logic lab=c}
C {devices/lab_pin.sym} 280 -140 0 1 {name=l7 sig_type=std_logic lab=mid}
C {devices/lab_pin.sym} 240 -170 0 0 {name=l8 sig_type=std_logic lab=casb}
C {sg13g2_pr/npn13G2.sym} 0 0 0 0 {name=Q1a
model=npn13G2
spiceprefix=X
Nx=2}
N 20 0 60 0 {lab=}
N 60 0 60 50 {lab=}
C {devices/lab_pin.sym} 60 50 0 1 {name=l9 sig_type=std_logic lab=gnd}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l10 sig_type=std_logic lab=mid}
C {devices/lab_pin.sym} 20 30 0 1 {name=l11 sig_type=std_logic lab=gnd}
C {devices/lab_pin.sym} -20 0 0 0 {name=l12 sig_type=std_logic lab=ba}
C {sg13g2_pr/npn13G2.sym} 130 0 0 0 {name=Q1b
model=npn13G2
spiceprefix=X
Nx=2}
N 150 0 190 0 {lab=}
N 190 0 190 50 {lab=}
C {devices/lab_pin.sym} 190 50 0 1 {name=l13 sig_type=std_logic lab=gnd}
C {devices/lab_pin.sym} 150 -30 0 1 {name=l14 sig_type=std_logic lab=mid}
C {devices/lab_pin.sym} 150 30 0 1 {name=l15 sig_type=std_logic lab=gnd}
C {devices/lab_pin.sym} 110 0 0 0 {name=l16 sig_type=std_logic lab=ba}
C {sg13g2_pr/npn13G2.sym} 260 0 0 0 {name=Q1c
model=npn13G2
spiceprefix=X
Nx=2}
N 280 0 320 0 {lab=}
N 320 0 320 50 {lab=}
C {devices/lab_pin.sym} 320 50 0 1 {name=l17 sig_type=std_logic lab=gnd}
C {devices/lab_pin.sym} 280 -30 0 1 {name=l18 sig_type=std_logic lab=mid}
C {devices/lab_pin.sym} 280 30 0 1 {name=l19 sig_type=std_logic lab=gnd}
C {devices/lab_pin.sym} 240 0 0 0 {name=l20 sig_type=std_logic lab=ba}
C {sg13g2_pr/npn13G2.sym} 390 0 0 0 {name=Q1d
model=npn13G2
spiceprefix=X
Nx=2}
N 410 0 450 0 {lab=}
N 450 0 450 50 {lab=}
C {devices/lab_pin.sym} 450 50 0 1 {name=l21 sig_type=std_logic lab=gnd}
C {devices/lab_pin.sym} 410 -30 0 1 {name=l22 sig_type=std_logic lab=mid}
C {devices/lab_pin.sym} 410 30 0 1 {name=l23 sig_type=std_logic lab=gnd}
C {devices/lab_pin.sym} 370 0 0 0 {name=l24 sig_type=std_logic lab=ba}
C {sg13g2_pr/npn13G2.sym} 520 0 0 0 {name=Q1e
model=npn13G2
spiceprefix=X
Nx=2}
N 540 0 580 0 {lab=}
N 580 0 580 50 {lab=}
C {devices/lab_pin.sym} 580 50 0 1 {name=l25 sig_type=std_logic lab=gnd}
C {devices/lab_pin.sym} 540 -30 0 1 {name=l26 sig_type=std_logic lab=mid}
C {devices/lab_pin.sym} 540 30 0 1 {name=l27 sig_type=std_logic lab=gnd}
C {devices/lab_pin.sym} 500 0 0 0 {name=l28 sig_type=std_logic lab=bb}
C {sg13g2_pr/npn13G2.sym} 650 0 0 0 {name=Q1f
model=npn13G2
spiceprefix=X
Nx=2}
N 670 0 710 0 {lab=}
N 710 0 710 50 {lab=}
C {devices/lab_pin.sym} 710 50 0 1 {name=l29 sig_type=std_logic lab=gnd}
C {devices/lab_pin.sym} 670 -30 0 1 {name=l30 sig_type=std_logic lab=mid}
C {devices/lab_pin.sym} 670 30 0 1 {name=l31 sig_type=std_logic lab=gnd}
C {devices/lab_pin.sym} 630 0 0 0 {name=l32 sig_type=std_logic lab=bb}
C {sg13g2_pr/npn13G2.sym} 780 0 0 0 {name=Q1g
model=npn13G2
spiceprefix=X
Nx=2}
N 800 0 840 0 {lab=}
N 840 0 840 50 {lab=}
C {devices/lab_pin.sym} 840 50 0 1 {name=l33 sig_type=std_logic lab=gnd}
C {devices/lab_pin.sym} 800 -30 0 1 {name=l34 sig_type=std_logic lab=mid}
C {devices/lab_pin.sym} 800 30 0 1 {name=l35 sig_type=std_logic lab=gnd}
C {devices/lab_pin.sym} 760 0 0 0 {name=l36 sig_type=std_logic lab=bb}
C {sg13g2_pr/npn13G2.sym} 910 0 0 0 {name=Q1h
model=npn13G2
spiceprefix=X
Nx=2}
N 930 0 970 0 {lab=}
N 970 0 970 50 {lab=}
C {devices/lab_pin.sym} 970 50 0 1 {name=l37 sig_type=std_logic lab=gnd}
C {devices/lab_pin.sym} 930 -30 0 1 {name=l38 sig_type=std_logic lab=mid}
C {devices/lab_pin.sym} 930 30 0 1 {name=l39 sig_type=std_logic lab=gnd}
C {devices/lab_pin.sym} 890 0 0 0 {name=l40 sig_type=std_logic lab=bb}
C {sg13g2_pr/rppd.sym} -300 0 0 0 {name=Rba
w=12.5u
l=0.5u
value=16
model=rppd
body=gnd
spiceprefix=X
b=0
m=1}
C {devices/lab_pin.sym} -300 -30 0 0 {name=l41 sig_type=std_logic lab=b}
C {devices/lab_pin.sym} -300 30 0 0 {name=l42 sig_type=std_logic lab=ba}
C {sg13g2_pr/rppd.sym} -200 0 0 0 {name=Rbb
w=12.5u
l=0.5u
value=16
model=rppd
body=gnd
spiceprefix=X
b=0
m=1}
C {devices/lab_pin.sym} -200 -30 0 0 {name=l43 sig_type=std_logic lab=b}
C {devices/lab_pin.sym} -200 30 0 0 {name=l44 sig_type=std_logic lab=bb}
C {sg13g2_pr/rppd.sym} -460 -230 0 0 {name=Rdamp
w=10u
l=0.89u
value=30.1
model=rppd
body=gnd
spiceprefix=X
b=0
m=1}
C {devices/lab_pin.sym} -460 -260 0 0 {name=l45 sig_type=std_logic lab=cas}
C {devices/lab_pin.sym} -460 -200 0 0 {name=l46 sig_type=std_logic lab=casb}
C {sg13g2_pr/cap_cmim.sym} -330 -140 0 0 {name=Cba
model=cap_cmim
w=25.81u
l=25.81u
m=1
spiceprefix=X}
C {devices/lab_pin.sym} -330 -170 0 0 {name=l47 sig_type=std_logic lab=casb}
C {devices/lab_pin.sym} -330 -110 0 0 {name=l48 sig_type=std_logic lab=gnd}
C {sg13g2_pr/cap_cmim.sym} -250 -140 0 0 {name=Cbb
model=cap_cmim
w=25.81u
l=25.81u
m=1
spiceprefix=X}
C {devices/lab_pin.sym} -250 -170 0 0 {name=l49 sig_type=std_logic lab=casb}
C {devices/lab_pin.sym} -250 -110 0 0 {name=l50 sig_type=std_logic lab=gnd}
