v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {error_amp.sch   two-stage Miller op-amp of the bandgap loop} -320 -600 0 0 0.4 0.4 {}
C {iopin.sym} -320 -440 0 1 {name=p1 lab=VDD}
C {iopin.sym} -320 160 0 1 {name=p2 lab=VSS}
C {ipin.sym} -300 -240 0 0 {name=p3 lab=INP}
C {ipin.sym} -300 -200 0 0 {name=p4 lab=INN}
C {opin.sym} 1500 -100 0 0 {name=p5 lab=OUT}
N -320 -440 1380 -440 {}
N -320 160 1380 160 {}
T {Bias} -200 -540 0 0 0.3 0.3 {}
C {sg13g2_pr/rhigh.sym} -160 -300 0 0 {name=RB
model=rhigh
spiceprefix=X
w=0.5e-6
l=330e-6
m=1
b=0
body=VSS}
N -160 -330 -160 -440 {}
N -160 -270 -160 30 {}
T {0.9 MOhm,
about 1 uA at tt} -180 -230 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -140 60 0 1 {name=MB
model=sg13_lv_nmos
spiceprefix=X
w=10u
l=4u
ng=5
m=1
as=2.2p
ad=2.2p
ps=14.2u
pd=14.2u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N -120 60 -120 0 {}
N -160 0 -80 0 {}
C {lab_pin.sym} -80 0 0 1 {name=l1 lab=NB}
N -160 90 -160 160 {}
N -160 60 -200 60 {}
N -200 60 -200 160 {}
T {5 bias units of 2/4} -100 80 0 0 0.2 0.2 {}
T {Input stage} 700 -540 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 820 60 0 0 {name=M5
model=sg13_lv_nmos
spiceprefix=X
w=10u
l=4u
ng=5
m=1
as=2.2p
ad=2.2p
ps=14.2u
pd=14.2u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 840 30 840 0 {}
C {lab_pin.sym} 760 60 0 0 {name=l16 lab=NB}
N 760 60 800 60 {}
N 840 90 840 160 {}
N 840 60 880 60 {}
N 880 60 880 160 {}
T {5 bias units,
1 uA tail} 900 105 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 -160 0 1 {name=M1
model=sg13_lv_nmos
spiceprefix=X
w=20u
l=2.5u
ng=2
m=1
as=6.8p
ad=3.8p
ps=41.36u
pd=20.76u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1020 -160 0 1 {name=l11 lab=INP}
N 980 -160 1020 -160 {}
N 940 -130 940 -100 {}
N 740 -160 940 -160 {}
C {lab_wire.sym} 860 -160 0 0 {name=l12 lab=VSS}
T {50 um2, wide for tail headroom} 760 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 -160 0 0 {name=M2
model=sg13_lv_nmos
spiceprefix=X
w=20u
l=2.5u
ng=2
m=1
as=6.8p
ad=3.8p
ps=41.36u
pd=20.76u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 660 -160 0 0 {name=l10 lab=INN}
N 660 -160 700 -160 {}
N 740 -130 740 -100 {}
C {sg13g2_pr/rhigh.sym} 940 -70 0 0 {name=RS1
model=rhigh
spiceprefix=X
w=0.5e-6
l=73e-6
m=1
b=0
body=VSS}
C {lab_wire.sym} 740 -115 0 0 {name=l13 lab=S2}
C {lab_wire.sym} 940 -115 0 0 {name=l14 lab=S1}
T {240 kOhm, gm1 3 uS} 620 -60 0 0 0.2 0.2 {}
N 740 -40 740 0 {}
N 740 0 940 0 {}
N 940 -40 940 0 {}
C {lab_wire.sym} 800 0 0 0 {name=l15 lab=TAIL}
C {sg13g2_pr/rhigh.sym} 740 -70 0 0 {name=RS2
model=rhigh
spiceprefix=X
w=0.5e-6
l=73e-6
m=1
b=0
body=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 760 -360 0 1 {name=M3
model=sg13_lv_pmos
spiceprefix=X
w=48u
l=10u
ng=4
m=1
as=12.72p
ad=9.12p
ps=74.12u
pd=49.52u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 740 -390 740 -440 {}
N 740 -360 700 -360 {}
N 700 -360 700 -440 {}
N 740 -330 740 -190 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 920 -360 0 0 {name=M4
model=sg13_lv_pmos
spiceprefix=X
w=48u
l=10u
ng=4
m=1
as=12.72p
ad=9.12p
ps=74.12u
pd=49.52u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 940 -390 940 -440 {}
N 940 -360 980 -360 {}
N 980 -360 980 -440 {}
N 940 -330 940 -190 {}
N 780 -360 900 -360 {}
N 840 -360 840 -280 {}
N 840 -280 740 -280 {}
C {lab_wire.sym} 740 -230 0 0 {name=l8 lab=D2}
C {lab_wire.sym} 940 -230 0 0 {name=l9 lab=D1}
T {480 um2, W/L 4.8
for M6 density} 690 -300 0 1 0.2 0.2 {}
T {Zero-state lift} 40 -540 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 40 -360 0 0 {name=M9
model=sg13_lv_pmos
spiceprefix=X
w=0.3u
l=40u
ng=1
m=1
as=0.102p
ad=0.102p
ps=1.28u
pd=1.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -20 -360 0 0 {name=l2 lab=VSS}
N -20 -360 20 -360 {}
N 60 -390 60 -440 {}
N 60 -360 100 -360 {}
N 100 -360 100 -440 {}
N 60 -330 60 -190 {}
T {weak always-on pull-up,
W/L of 0.15/20} 130 -380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 40 -160 0 0 {name=M10
model=sg13_lv_nmos
spiceprefix=X
w=0.5u
l=4u
ng=1
m=1
as=0.17p
ad=0.17p
ps=1.68u
pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -20 -160 0 0 {name=l3 lab=INP}
N -20 -160 20 -160 {}
N 60 -130 60 160 {}
N 60 -160 100 -160 {}
N 100 -160 100 160 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 -160 0 0 {name=M11
model=sg13_lv_nmos
spiceprefix=X
w=0.5u
l=4u
ng=1
m=1
as=0.17p
ad=0.17p
ps=1.68u
pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 180 -160 0 0 {name=l4 lab=INN}
N 180 -160 220 -160 {}
N 260 -130 260 160 {}
N 260 -160 300 -160 {}
N 300 -160 300 160 {}
T {M10, M11 trip
near 0.3 V input} 120 -110 0 0 0.2 0.2 {}
N 60 -240 360 -240 {}
N 260 -240 260 -190 {}
C {lab_wire.sym} 160 -240 0 0 {name=l5 lab=ZERO}
N 360 -240 360 -160 {}
N 360 -160 400 -160 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 -160 0 0 {name=M12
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
N 440 -130 440 160 {}
N 440 -160 480 -160 {}
N 480 -160 480 160 {}
T {overrides M13} 500 -110 0 0 0.2 0.2 {}
N 440 -280 520 -280 {}
C {lab_pin.sym} 520 -280 0 1 {name=l7 lab=LIFT}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 -360 0 0 {name=M13
model=sg13_lv_pmos
spiceprefix=X
w=0.3u
l=40u
ng=1
m=1
as=0.102p
ad=0.102p
ps=1.28u
pd=1.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 360 -360 0 0 {name=l6 lab=VSS}
N 360 -360 400 -360 {}
N 440 -390 440 -440 {}
N 440 -360 480 -360 {}
N 480 -360 480 -440 {}
N 440 -330 440 -190 {}
T {weak always-on pull-up,
W/L of 0.15/20} 510 -380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1120 -360 0 1 {name=M8
model=sg13_lv_pmos
spiceprefix=X
w=1u
l=2u
ng=1
m=1
as=0.34p
ad=0.34p
ps=2.68u
pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1180 -360 0 1 {name=l17 lab=LIFT}
N 1140 -360 1180 -360 {}
N 1100 -390 1100 -440 {}
N 1100 -360 1060 -360 {}
N 1060 -360 1060 -440 {}
N 1100 -330 1100 -280 {}
T {several uA lift,
under 1 nA off} 1140 -330 0 0 0.2 0.2 {}
T {Output stage} 1200 -540 0 0 0.3 0.3 {}
N 940 -280 1300 -280 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1320 -280 0 0 {name=M6
model=sg13_lv_pmos
spiceprefix=X
w=90u
l=1u
ng=10
m=1
as=19.8p
ad=17.1p
ps=112.4u
pd=93.8u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 1340 -310 1340 -440 {}
N 1340 -280 1380 -280 {}
N 1380 -280 1380 -440 {}
N 1340 -250 1340 30 {}
T {gm6 for VG pole} 1400 -330 0 0 0.2 0.2 {}
N 1340 -100 1500 -100 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1320 60 0 0 {name=M7
model=sg13_lv_nmos
spiceprefix=X
w=60u
l=4u
ng=30
m=1
as=12p
ad=11.4p
ps=76u
pd=71.4u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1260 60 0 0 {name=l19 lab=NB}
N 1260 60 1300 60 {}
N 1340 90 1340 160 {}
N 1340 60 1380 60 {}
N 1380 60 1380 160 {}
T {30 bias units,
7 uA sink} 1400 105 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1180 -220 0 0 {name=RZ
model=rppd
spiceprefix=X
w=1e-6
l=190e-6
m=1
b=0
body=VSS}
N 1180 -280 1180 -250 {}
N 1180 -190 1180 -150 {}
C {lab_wire.sym} 1180 -170 0 0 {name=l18 lab=NZ}
T {50 kOhm, zero
near VG pole} 1160 -240 0 1 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1180 -120 0 0 {name=CC[3:0]
model=cap_cmim
spiceprefix=X
w=28.75e-6
l=28.75e-6
m=1}
N 1180 -90 1180 -40 {}
N 1180 -40 1340 -40 {}
T {4 x 1.25 pF,
crossover near 100 kHz} 1160 -80 0 1 0.2 0.2 {}
T {The bias has its own rhigh branch. A copy of VG would raise the M7 sink
as VG falls, so OUT would be regenerative inside the loop band.} -320 220 0 0 0.2 0.2 {}
T {While both inputs are below about 0.3 V, M10 and M11 are off, ZERO is high
and LIFT low, so M8 pulls D1 up with VDD through the supply ramp and M6 stays
off while the start-up pulls VG low. Once the core conducts, LIFT returns to
VDD. The lift acts on D1 directly. A sink on D2 through the mirror would save
the inverter, but it made the operating point of the lanes bench fall back to
a transient op at about one corner in ten.} -320 280 0 0 0.2 0.2 {}
T {The tail is 1 uA so that D1 slews at about 0.2 V/us through CC, and the
source resistors bring gm1 back to about 3 uS. They are rhigh like RB, so
their drop follows the bias over corners.} 620 220 0 0 0.2 0.2 {}
T {The load runs at M6 current density, so D1 sits at the level of D2 when
M6 carries the M7 sink. Its area is large because the degenerated pair
refers a relative load mismatch to the input scaled by I/gm1, about 0.15 V.} 620 300 0 0 0.2 0.2 {}
T {The kit's MIM is at most 30 um on a side,
so CC is four equal plates.} 1180 220 0 0 0.2 0.2 {}
