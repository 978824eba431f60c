v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -420 -370 0 1 {name=p1 lab=b}
C {devices/iopin.sym} -420 -340 0 1 {name=p2 lab=c}
C {devices/iopin.sym} -420 -310 0 1 {name=p3 lab=cas}
C {devices/iopin.sym} -420 -280 0 1 {name=p4 lab=vss}
C {devices/iopin.sym} -420 -250 0 1 {name=p5 lab=sub}
T {Q2 common base, base held by cas} -40 -460 0 0 0.3 0.3 {}
T {two Nx = 8, 16 emitters in all} -40 -425 0 0 0.25 0.25 {}
C {sg13g2_pr/npn13G2.sym} 0 -170 0 0 {name=Q2a
model=npn13G2
spiceprefix=X
Nx=8}
C {devices/lab_pin.sym} 20 -200 0 1 {name=l1 sig_type=std_logic lab=c}
C {devices/lab_pin.sym} -20 -170 0 0 {name=l2 sig_type=std_logic lab=casb}
C {devices/lab_pin.sym} 20 -140 0 1 {name=l3 sig_type=std_logic lab=mid}
C {devices/lab_pin.sym} 20 -170 0 1 {name=l4 sig_type=std_logic lab=sub}
C {sg13g2_pr/npn13G2.sym} 260 -170 0 0 {name=Q2b
model=npn13G2
spiceprefix=X
Nx=8}
C {devices/lab_pin.sym} 280 -200 0 1 {name=l5 sig_type=std_logic lab=c}
C {devices/lab_pin.sym} 240 -170 0 0 {name=l6 sig_type=std_logic lab=casb}
C {devices/lab_pin.sym} 280 -140 0 1 {name=l7 sig_type=std_logic lab=mid}
C {devices/lab_pin.sym} 280 -170 0 1 {name=l8 sig_type=std_logic lab=sub}
T {Q1 common emitter} -40 150 0 0 0.3 0.3 {}
T {eight Nx = 2, 16 emitters in all, each with its own base resistor:\nthe devices stay apart in the extraction, so each keeps its own\n10% area draw and the replica pair averages against all eight} -40 185 0 0 0.25 0.25 {}
C {sg13g2_pr/npn13G2.sym} 0 0 0 0 {name=Q1a
model=npn13G2
spiceprefix=X
Nx=2}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l9 sig_type=std_logic lab=mid}
C {devices/lab_pin.sym} -20 0 0 0 {name=l10 sig_type=std_logic lab=ba}
C {devices/lab_pin.sym} 20 30 0 1 {name=l11 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 0 0 1 {name=l12 sig_type=std_logic lab=sub}
C {sg13g2_pr/rppd.sym} -60 330 0 0 {name=Rba
w=3.1u
l=0.5u
value=64
model=rppd
body=sub
spiceprefix=X
b=0
m=1}
C {devices/lab_pin.sym} -60 300 0 0 {name=l13 sig_type=std_logic lab=b}
C {devices/lab_pin.sym} -60 360 0 0 {name=l14 sig_type=std_logic lab=ba}
C {sg13g2_pr/npn13G2.sym} 130 0 0 0 {name=Q1b
model=npn13G2
spiceprefix=X
Nx=2}
C {devices/lab_pin.sym} 150 -30 0 1 {name=l15 sig_type=std_logic lab=mid}
C {devices/lab_pin.sym} 110 0 0 0 {name=l16 sig_type=std_logic lab=bb}
C {devices/lab_pin.sym} 150 30 0 1 {name=l17 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 150 0 0 1 {name=l18 sig_type=std_logic lab=sub}
C {sg13g2_pr/rppd.sym} 70 330 0 0 {name=Rbb
w=3.1u
l=0.5u
value=64
model=rppd
body=sub
spiceprefix=X
b=0
m=1}
C {devices/lab_pin.sym} 70 300 0 0 {name=l19 sig_type=std_logic lab=b}
C {devices/lab_pin.sym} 70 360 0 0 {name=l20 sig_type=std_logic lab=bb}
C {sg13g2_pr/npn13G2.sym} 260 0 0 0 {name=Q1c
model=npn13G2
spiceprefix=X
Nx=2}
C {devices/lab_pin.sym} 280 -30 0 1 {name=l21 sig_type=std_logic lab=mid}
C {devices/lab_pin.sym} 240 0 0 0 {name=l22 sig_type=std_logic lab=bc}
C {devices/lab_pin.sym} 280 30 0 1 {name=l23 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 280 0 0 1 {name=l24 sig_type=std_logic lab=sub}
C {sg13g2_pr/rppd.sym} 200 330 0 0 {name=Rbc
w=3.1u
l=0.5u
value=64
model=rppd
body=sub
spiceprefix=X
b=0
m=1}
C {devices/lab_pin.sym} 200 300 0 0 {name=l25 sig_type=std_logic lab=b}
C {devices/lab_pin.sym} 200 360 0 0 {name=l26 sig_type=std_logic lab=bc}
C {sg13g2_pr/npn13G2.sym} 390 0 0 0 {name=Q1d
model=npn13G2
spiceprefix=X
Nx=2}
C {devices/lab_pin.sym} 410 -30 0 1 {name=l27 sig_type=std_logic lab=mid}
C {devices/lab_pin.sym} 370 0 0 0 {name=l28 sig_type=std_logic lab=bd}
C {devices/lab_pin.sym} 410 30 0 1 {name=l29 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 410 0 0 1 {name=l30 sig_type=std_logic lab=sub}
C {sg13g2_pr/rppd.sym} 330 330 0 0 {name=Rbd
w=3.1u
l=0.5u
value=64
model=rppd
body=sub
spiceprefix=X
b=0
m=1}
C {devices/lab_pin.sym} 330 300 0 0 {name=l31 sig_type=std_logic lab=b}
C {devices/lab_pin.sym} 330 360 0 0 {name=l32 sig_type=std_logic lab=bd}
C {sg13g2_pr/npn13G2.sym} 520 0 0 0 {name=Q1e
model=npn13G2
spiceprefix=X
Nx=2}
C {devices/lab_pin.sym} 540 -30 0 1 {name=l33 sig_type=std_logic lab=mid}
C {devices/lab_pin.sym} 500 0 0 0 {name=l34 sig_type=std_logic lab=be}
C {devices/lab_pin.sym} 540 30 0 1 {name=l35 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 540 0 0 1 {name=l36 sig_type=std_logic lab=sub}
C {sg13g2_pr/rppd.sym} 460 330 0 0 {name=Rbe
w=3.1u
l=0.5u
value=64
model=rppd
body=sub
spiceprefix=X
b=0
m=1}
C {devices/lab_pin.sym} 460 300 0 0 {name=l37 sig_type=std_logic lab=b}
C {devices/lab_pin.sym} 460 360 0 0 {name=l38 sig_type=std_logic lab=be}
C {sg13g2_pr/npn13G2.sym} 650 0 0 0 {name=Q1f
model=npn13G2
spiceprefix=X
Nx=2}
C {devices/lab_pin.sym} 670 -30 0 1 {name=l39 sig_type=std_logic lab=mid}
C {devices/lab_pin.sym} 630 0 0 0 {name=l40 sig_type=std_logic lab=bf}
C {devices/lab_pin.sym} 670 30 0 1 {name=l41 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 670 0 0 1 {name=l42 sig_type=std_logic lab=sub}
C {sg13g2_pr/rppd.sym} 590 330 0 0 {name=Rbf
w=3.1u
l=0.5u
value=64
model=rppd
body=sub
spiceprefix=X
b=0
m=1}
C {devices/lab_pin.sym} 590 300 0 0 {name=l43 sig_type=std_logic lab=b}
C {devices/lab_pin.sym} 590 360 0 0 {name=l44 sig_type=std_logic lab=bf}
C {sg13g2_pr/npn13G2.sym} 780 0 0 0 {name=Q1g
model=npn13G2
spiceprefix=X
Nx=2}
C {devices/lab_pin.sym} 800 -30 0 1 {name=l45 sig_type=std_logic lab=mid}
C {devices/lab_pin.sym} 760 0 0 0 {name=l46 sig_type=std_logic lab=bg}
C {devices/lab_pin.sym} 800 30 0 1 {name=l47 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 800 0 0 1 {name=l48 sig_type=std_logic lab=sub}
C {sg13g2_pr/rppd.sym} 720 330 0 0 {name=Rbg
w=3.1u
l=0.5u
value=64
model=rppd
body=sub
spiceprefix=X
b=0
m=1}
C {devices/lab_pin.sym} 720 300 0 0 {name=l49 sig_type=std_logic lab=b}
C {devices/lab_pin.sym} 720 360 0 0 {name=l50 sig_type=std_logic lab=bg}
C {sg13g2_pr/npn13G2.sym} 910 0 0 0 {name=Q1h
model=npn13G2
spiceprefix=X
Nx=2}
C {devices/lab_pin.sym} 930 -30 0 1 {name=l51 sig_type=std_logic lab=mid}
C {devices/lab_pin.sym} 890 0 0 0 {name=l52 sig_type=std_logic lab=bh}
C {devices/lab_pin.sym} 930 30 0 1 {name=l53 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 930 0 0 1 {name=l54 sig_type=std_logic lab=sub}
C {sg13g2_pr/rppd.sym} 850 330 0 0 {name=Rbh
w=3.1u
l=0.5u
value=64
model=rppd
body=sub
spiceprefix=X
b=0
m=1}
C {devices/lab_pin.sym} 850 300 0 0 {name=l55 sig_type=std_logic lab=b}
C {devices/lab_pin.sym} 850 360 0 0 {name=l56 sig_type=std_logic lab=bh}
T {64 ohm a device, 8 ohm for the stage: sets each stage near 9 dB\nand widens the input; 3.1/0.5 um, heads included} -40 400 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} -460 -230 0 0 {name=Rdamp
w=10u
l=0.89u
value=30.1
model=rppd
body=sub
spiceprefix=X
b=0
m=1}
C {devices/lab_pin.sym} -460 -260 0 0 {name=l57 sig_type=std_logic lab=cas}
C {devices/lab_pin.sym} -460 -200 0 0 {name=l58 sig_type=std_logic lab=casb}
T {30 ohm damps the stack decap; 10/0.89 um, heads included} -820 -190 0 0 0.25 0.25 {}
T {local 2 pF at Q2 base keeps its output conductance\npositive from 1 to 110 GHz at fast_cold; two 25.81 um\nhalves, one beside each Q2 half} -820 -150 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} -330 -80 0 0 {name=Cba
model=cap_cmim
w=25.81u
l=25.81u
m=1
spiceprefix=X}
C {devices/lab_pin.sym} -330 -110 0 0 {name=l59 sig_type=std_logic lab=casb}
C {devices/lab_pin.sym} -330 -50 0 0 {name=l60 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} -250 -80 0 0 {name=Cbb
model=cap_cmim
w=25.81u
l=25.81u
m=1
spiceprefix=X}
C {devices/lab_pin.sym} -250 -110 0 0 {name=l61 sig_type=std_logic lab=casb}
C {devices/lab_pin.sym} -250 -50 0 0 {name=l62 sig_type=std_logic lab=vss}
