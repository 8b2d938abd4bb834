v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {startup.sch   bandgap start-up with replica release and triode hold} -160 -480 0 0 0.4 0.4 {}
C {iopin.sym} -160 -340 0 1 {name=p1 lab=VDD}
C {iopin.sym} -160 260 0 1 {name=p2 lab=VSS}
C {iopin.sym} 1000 -180 0 0 {name=p3 lab=VG}
C {ipin.sym} 1780 -300 0 1 {name=p4 lab=VA}
C {opin.sym} 1240 -100 0 0 {name=p5 lab=PULL_N}
C {opin.sym} 2280 -100 0 0 {name=p6 lab=HOLD}
N -160 -340 2200 -340 {}
N -160 260 2200 260 {}
T {Copy and replica leg} -40 -420 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -240 0 0 {name=MC
model=sg13_lv_pmos
spiceprefix=X
w=24u
l=10u
ng=24
m=1
as=4.86p
ad=4.56p
ps=35.72u
pd=33.12u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -60 -240 0 0 {name=l1 lab=VG}
N -60 -240 -20 -240 {}
N 20 -270 20 -340 {}
N 20 -240 80 -240 {}
N 80 -240 80 -340 {}
N 20 -210 20 -50 {}
T {24 trim units, a quarter of p1} -40 -190 0 1 0.2 0.2 {}
N 20 -120 220 -120 {}
C {lab_wire.sym} 120 -120 0 0 {name=l8 lab=X}
C {sg13g2_pr/rppd.sym} 160 110 0 0 {name=RR[15:0]
model=rppd
spiceprefix=X
w=0.5e-6
l=70e-6
m=1
b=0
body=VSS}
C {lab_pin.sym} 160 80 0 0 {name=l2 lab=X,NR_[1..15]}
C {lab_pin.sym} 160 140 0 0 {name=l3 lab=NR_[1..15],VSS}
T {replica of the R1 leg, 4 x R1
at a quarter of the current} 180 160 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 0 -20 0 0 {name=QD
model=npn13G2
spiceprefix=X
Nx=1
selft=0
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=@selft"}
N -20 -20 -20 -80 {}
N -20 -80 20 -80 {}
N 20 10 20 260 {}
N 20 -20 60 -20 {}
N 60 -20 60 10 {}
N 60 10 20 10 {}
T {replica diode,
one npn13G2} -40 20 0 1 0.2 0.2 {}
T {Hold node} 260 -420 0 0 0.3 0.3 {}
C {sg13g2_pr/npn13G2.sym} 280 -20 0 0 {name=QS
model=npn13G2
spiceprefix=X
Nx=1
selft=0
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=@selft"}
N 220 -120 220 -20 {}
N 220 -20 260 -20 {}
N 300 10 300 260 {}
N 300 -20 340 -20 {}
N 340 -20 340 10 {}
N 340 10 300 10 {}
T {senses the replica
diode current} 360 20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 280 -240 0 0 {name=MU
model=sg13_lv_pmos
spiceprefix=X
w=2u
l=10u
ng=2
m=1
as=0.68p
ad=0.38p
ps=5.36u
pd=2.76u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 220 -240 0 0 {name=l4 lab=VG}
N 220 -240 260 -240 {}
N 300 -270 300 -340 {}
N 300 -240 360 -240 {}
N 360 -240 360 -340 {}
N 300 -210 300 -50 {}
T {two trim units, release
at 1/12 of the copy} 260 -310 0 0 0.2 0.2 {}
N 300 -100 680 -100 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 -240 0 0 {name=MW_0
model=sg13_lv_pmos
spiceprefix=X
w=0.3u
l=200u
ng=1
m=1
as=0.102p
ad=0.102p
ps=1.28u
pd=1.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 400 -240 0 0 {name=l5 lab=VSS}
N 400 -240 440 -240 {}
N 480 -270 480 -340 {}
N 480 -240 540 -240 {}
N 540 -240 540 -340 {}
N 480 -210 480 -190 {}
T {always on, some 10 nA,
half of 0.3/400} 560 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 -160 0 0 {name=MW_1
model=sg13_lv_pmos
spiceprefix=X
w=0.3u
l=200u
ng=1
m=1
as=0.102p
ad=0.102p
ps=1.28u
pd=1.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 400 -160 0 0 {name=l6 lab=VSS}
N 400 -160 440 -160 {}
N 480 -160 520 -160 {}
N 520 -160 520 -200 {}
N 520 -200 480 -200 {}
C {lab_wire.sym} 510 -200 0 0 {name=l9 lab=W}
N 480 -130 480 -100 {}
T {second half,
body on its source} 560 -180 0 0 0.2 0.2 {}
C {lab_wire.sym} 400 -100 0 0 {name=l7 lab=S}
C {sg13g2_pr/cap_cmim.sym} 680 -280 0 0 {name=CS
model=cap_cmim
spiceprefix=X
w=10e-6
l=10e-6
m=1}
N 680 -310 680 -340 {}
N 680 -250 680 -100 {}
T {150 fF, S follows
a 10 us ramp} 700 -220 0 0 0.2 0.2 {}
T {Pull-down and PULL_N} 800 -420 0 0 0.3 0.3 {}
N 680 -100 840 -100 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 860 -100 0 0 {name=MK
model=sg13_lv_nmos
spiceprefix=X
w=1u
l=1u
ng=1
m=1
as=0.34p
ad=0.34p
ps=2.68u
pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 880 -130 880 -180 {}
N 880 -180 1000 -180 {}
N 880 -70 880 260 {}
N 880 -100 940 -100 {}
N 940 -100 940 260 {}
T {pulls VG down
while S is high} 900 -40 0 0 0.2 0.2 {}
N 820 -100 820 -280 {}
N 820 -280 1100 -280 {}
N 1100 -280 1100 -200 {}
N 1100 -200 1100 -20 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1120 -200 0 0 {name=MIP
model=sg13_lv_pmos
spiceprefix=X
w=0.5u
l=0.5u
ng=1
m=1
as=0.17p
ad=0.17p
ps=1.68u
pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 1140 -230 1140 -340 {}
N 1140 -200 1180 -200 {}
N 1180 -200 1180 -340 {}
N 1140 -170 1140 -50 {}
N 1140 -100 1240 -100 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 -20 0 0 {name=MIN
model=sg13_lv_nmos
spiceprefix=X
w=0.5u
l=0.5u
ng=1
m=1
as=0.17p
ad=0.17p
ps=1.68u
pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 1140 10 1140 260 {}
N 1140 -20 1180 -20 {}
N 1180 -20 1180 260 {}
T {PULL_N low
while S is high} 1200 60 0 0 0.2 0.2 {}
T {Triode detector} 1400 -420 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1640 -240 0 0 {name=MT
model=sg13_lv_pmos
spiceprefix=X
w=32u
l=10u
ng=32
m=1
as=6.38p
ad=6.08p
ps=46.76u
pd=44.16u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1580 -240 0 0 {name=l10 lab=VG}
N 1580 -240 1620 -240 {}
N 1660 -270 1660 -300 {}
N 1660 -300 1780 -300 {}
N 1660 -240 1700 -240 {}
N 1700 -240 1700 -300 {}
N 1660 -210 1660 30 {}
C {lab_wire.sym} 1660 -160 0 0 {name=l11 lab=T}
T {32 fingers: conducts as VA - VG
nears the PMOS threshold.
Body on VA, in its own n-well} 1720 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 -240 0 0 {name=MTR
model=sg13_lv_pmos
spiceprefix=X
w=1u
l=10u
ng=1
m=1
as=0.34p
ad=0.34p
ps=2.68u
pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1380 -240 0 0 {name=l12 lab=VG}
N 1380 -240 1420 -240 {}
N 1460 -270 1460 -340 {}
N 1460 -240 1500 -240 {}
N 1500 -240 1500 -340 {}
N 1460 -210 1460 30 {}
C {lab_wire.sym} 1460 -100 0 0 {name=l13 lab=R}
T {one trim unit,
reference current} 1360 -200 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1480 60 0 1 {name=MTD
model=sg13_lv_nmos
spiceprefix=X
w=1u
l=4u
ng=1
m=1
as=0.34p
ad=0.34p
ps=2.68u
pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 1460 90 1460 260 {}
N 1460 60 1420 60 {}
N 1420 60 1420 260 {}
N 1460 0 1540 0 {}
N 1540 0 1540 60 {}
N 1500 60 1620 60 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1640 60 0 0 {name=MTS
model=sg13_lv_nmos
spiceprefix=X
w=1u
l=4u
ng=1
m=1
as=0.34p
ad=0.34p
ps=2.68u
pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 1660 90 1660 260 {}
N 1660 60 1700 60 {}
N 1700 60 1700 260 {}
T {1:1 copy of
the reference} 1480 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1820 60 0 0 {name=MTS2
model=sg13_lv_nmos
spiceprefix=X
w=3u
l=4u
ng=3
m=1
as=0.72p
ad=0.72p
ps=5.44u
pd=5.44u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1760 60 0 0 {name=l14 lab=R}
N 1760 60 1800 60 {}
N 1840 90 1840 260 {}
N 1840 60 1880 60 {}
N 1880 60 1880 260 {}
N 1840 -30 1840 30 {}
C {lab_wire.sym} 1840 0 0 0 {name=l15 lab=T2}
T {three more units
while HOLD is low} 1710 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1820 -60 0 0 {name=MTSW
model=sg13_lv_nmos
spiceprefix=X
w=1u
l=0.5u
ng=1
m=1
as=0.34p
ad=0.34p
ps=2.68u
pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1760 -60 0 0 {name=l16 lab=HOLD_N}
N 1760 -60 1800 -60 {}
N 1840 -120 1840 -90 {}
N 1840 -60 1880 -60 {}
N 1880 -60 1880 60 {}
N 1660 -120 1960 -120 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1980 -200 0 0 {name=I1P
model=sg13_lv_pmos
spiceprefix=X
w=0.3u
l=2u
ng=1
m=1
as=0.102p
ad=0.102p
ps=1.28u
pd=1.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 1960 -200 1960 -120 {}
N 1960 -120 1960 -20 {}
N 2000 -230 2000 -340 {}
N 2000 -200 2040 -200 {}
N 2040 -200 2040 -340 {}
N 2000 -170 2000 -50 {}
N 2000 -100 2120 -100 {}
C {lab_wire.sym} 2060 -100 0 0 {name=l17 lab=HOLD_N}
T {0.3/2 pull-up
skews I1 low} 2050 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1980 -20 0 0 {name=I1N
model=sg13_lv_nmos
spiceprefix=X
w=1u
l=0.5u
ng=1
m=1
as=0.34p
ad=0.34p
ps=2.68u
pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 2000 10 2000 260 {}
N 2000 -20 2040 -20 {}
N 2040 -20 2040 260 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2140 -200 0 0 {name=I2P
model=sg13_lv_pmos
spiceprefix=X
w=1u
l=0.5u
ng=1
m=1
as=0.34p
ad=0.34p
ps=2.68u
pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 2120 -200 2120 -100 {}
N 2120 -100 2120 -20 {}
N 2160 -230 2160 -340 {}
N 2160 -200 2200 -200 {}
N 2200 -200 2200 -340 {}
N 2160 -170 2160 -50 {}
N 2160 -100 2280 -100 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2140 -20 0 0 {name=I2N
model=sg13_lv_nmos
spiceprefix=X
w=0.5u
l=0.5u
ng=1
m=1
as=0.17p
ad=0.17p
ps=1.68u
pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 2160 10 2160 260 {}
N 2160 -20 2200 -20 {}
N 2200 -20 2200 260 {}
T {The replica leg is a quarter-scale copy of the core's R1 leg. MC carries a
quarter of the p1 current into one npn13G2 beside four times R1 in the same
rppd, so the release tracks R1 over the corners. QD and QS run with
self-heating off (selft=0), as the diodes of the core do.} -40 320 0 0 0.2 0.2 {}
T {S is held high in the zero state. CS lifts S
with a fast supply ramp, which the always-on
hold alone charges too slowly. The hold is
0.3/400 drawn as two 0.3/200 halves in series,
the second in its own well, so that the pair
behaves as one long device. Narrower fingers
break the kit generator's metal rules, and
400 um does not fit the core width.} 560 320 0 0 0.2 0.2 {}
T {MT has VA - VG as its gate drive, which passes the PMOS threshold where
p1 leaves saturation. When p1 enters triode, or VG falls far below its
regulated level, MT outruns the reference that MTS and MTS2 sink from T,
and HOLD rises. MTSW then drops MTS2, so T trips at four times the
reference and releases at one.} 1120 320 0 0 0.2 0.2 {}
