v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {banba_core.sch   Banba current-mode bandgap core} -160 -560 0 0 0.4 0.4 {}
C {iopin.sym} -160 -420 0 1 {name=p1 lab=VDD}
C {iopin.sym} -160 300 0 1 {name=p2 lab=VSS}
C {ipin.sym} 320 -260 0 0 {name=p3 lab=VG}
C {opin.sym} 180 -220 0 0 {name=p4 lab=VA}
C {opin.sym} 700 -220 0 0 {name=p5 lab=VB}
C {opin.sym} 400 20 0 0 {name=p6 lab=VA_TAP}
C {opin.sym} 1040 20 0 0 {name=p7 lab=VB_TAP}
C {opin.sym} 700 0 0 0 {name=p8 lab=VQ2}
N -160 -420 660 -420 {}
N -160 300 620 300 {}
T {Branch PMOS} 200 -500 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 120 -320 0 1 {name=MP1
model=sg13_lv_pmos
spiceprefix=X
w=96u
l=10u
ng=96
m=1
as=18.54p
ad=18.24p
ps=135.1u
pd=132.5u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 100 -350 100 -420 {}
N 100 -320 60 -320 {}
N 60 -320 60 -420 {}
T {96 trim units,
same W/L as p3} 40 -370 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -320 0 0 {name=MP2
model=sg13_lv_pmos
spiceprefix=X
w=96u
l=10u
ng=96
m=1
as=18.54p
ad=18.24p
ps=135.1u
pd=132.5u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 620 -350 620 -420 {}
N 620 -320 660 -320 {}
N 660 -320 660 -420 {}
T {96 trim units,
same W/L as p3} 680 -370 0 0 0.2 0.2 {}
N 140 -320 580 -320 {}
N 320 -260 360 -260 {}
N 360 -260 360 -320 {}
T {Q1 branch} 40 -200 0 0 0.3 0.3 {}
N 100 -290 100 0 {}
N 100 -220 180 -220 {}
C {sg13g2_pr/npn13G2.sym} 80 30 0 0 {name=Q1[3:0]
model=npn13G2
spiceprefix=X
Nx=1
selft=0
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=@selft"}
N 60 30 60 -40 {}
N 60 -40 100 -40 {}
N 100 60 100 300 {}
N 100 30 140 30 {}
N 140 30 140 60 {}
N 140 60 100 60 {}
T {Q1, four npn13G2} -40 70 0 1 0.2 0.2 {}
T {Q2 branch} 560 -200 0 0 0.3 0.3 {}
N 620 -290 620 -220 {}
N 620 -220 700 -220 {}
C {sg13g2_pr/npn13G2.sym} 600 120 0 0 {name=Q2[31:0]
model=npn13G2
spiceprefix=X
Nx=1
selft=0
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=@selft"}
N 580 120 580 50 {}
N 580 50 620 50 {}
N 620 150 620 300 {}
N 620 120 660 120 {}
N 660 120 660 150 {}
N 660 150 620 150 {}
T {Q2, 32 npn13G2} 560 160 0 1 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 620 -110 0 0 {name=R3[3:0]
model=rppd
spiceprefix=X
w=2e-6
l=35e-6
m=1
b=0
body=VSS}
C {lab_pin.sym} 620 -140 0 0 {name=l5 lab=VB,NR3_[1..3]}
C {lab_pin.sym} 620 -80 0 0 {name=l6 lab=NR3_[1..3],VQ2}
T {R3 sets the PTAT term} 640 -180 0 0 0.2 0.2 {}
N 620 0 620 90 {}
N 620 0 700 0 {}
C {sg13g2_pr/rppd.sym} 360 -100 0 0 {name=R1[31:26]
model=rppd
spiceprefix=X
w=2e-6
l=35e-6
m=1
b=0
body=VSS}
C {lab_pin.sym} 360 -130 0 0 {name=l1 lab=VA,NR1_[1..5]}
C {lab_pin.sym} 360 -70 0 0 {name=l2 lab=NR1_[1..5],VA_TAP}
T {R1, R2/R3 = 32/4 from
the -20 to 100 C sweep} 380 -180 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 360 140 0 0 {name=R1[25:0]
model=rppd
spiceprefix=X
w=2e-6
l=35e-6
m=1
b=0
body=VSS}
C {lab_pin.sym} 360 110 0 0 {name=l3 lab=VA_TAP,NR1_[7..31]}
C {lab_pin.sym} 360 170 0 0 {name=l4 lab=NR1_[7..31],VSS}
T {26 units below the tap,
0.81 of the diode voltage} 380 210 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1000 -100 0 0 {name=R2[31:26]
model=rppd
spiceprefix=X
w=2e-6
l=35e-6
m=1
b=0
body=VSS}
C {lab_pin.sym} 1000 -130 0 0 {name=l7 lab=VB,NR2_[1..5]}
C {lab_pin.sym} 1000 -70 0 0 {name=l8 lab=NR2_[1..5],VB_TAP}
T {R2, R2/R3 = 32/4 from
the -20 to 100 C sweep} 1020 -180 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1000 140 0 0 {name=R2[25:0]
model=rppd
spiceprefix=X
w=2e-6
l=35e-6
m=1
b=0
body=VSS}
C {lab_pin.sym} 1000 110 0 0 {name=l9 lab=VB_TAP,NR2_[7..31]}
C {lab_pin.sym} 1000 170 0 0 {name=l10 lab=NR2_[7..31],VSS}
T {26 units below the tap,
0.81 of the diode voltage} 1020 210 0 0 0.2 0.2 {}
T {Q1 and Q2 are 1:8 in a 6 x 6 common centroid. Their self-heating is switched off (selft=0):
at a few uA it is under 10 mK, and the model's thermal node stalls the operating point from zero current.
R1, R2 and R3 are one rppd unit of 2/35 um, interdigitated in the layout. R1 and R2 are tapped for the
op-amp inputs at about 0.8 of the diode voltage.} -160 360 0 0 0.2 0.2 {}
