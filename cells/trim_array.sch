v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {trim_array.sch   6-bit binary PMOS trim of the reference current} -240 -560 0 0 0.4 0.4 {}
C {iopin.sym} -240 -400 0 1 {name=p1 lab=VDD}
C {iopin.sym} -240 300 0 1 {name=p2 lab=VSS}
C {ipin.sym} -240 -240 0 0 {name=p3 lab=VG}
C {ipin.sym} 1600 150 0 0 {name=p4 lab=TRIM5}
C {ipin.sym} 1320 150 0 0 {name=p5 lab=TRIM4}
C {ipin.sym} 1040 150 0 0 {name=p6 lab=TRIM3}
C {ipin.sym} 760 150 0 0 {name=p7 lab=TRIM2}
C {ipin.sym} 480 150 0 0 {name=p8 lab=TRIM1}
C {ipin.sym} 200 150 0 0 {name=p9 lab=TRIM0}
C {opin.sym} 1840 -60 0 0 {name=p10 lab=IREF}
N -240 -400 1720 -400 {}
N -240 300 1780 300 {}
N 20 -60 1840 -60 {}
T {Base} -20 -500 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -300 0 0 {name=MP3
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
C {lab_pin.sym} -60 -300 0 0 {name=l1 lab=VG}
N -60 -300 -20 -300 {}
N 20 -330 20 -400 {}
N 20 -300 40 -300 {}
N 40 -300 40 -400 {}
N 20 -270 20 -190 {}
C {lab_wire.sym} 20 -230 0 0 {name=l2 lab=P3_DRAIN}
T {96 units, matches
p1 and p2} 40 -265 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -160 0 0 {name=MP3_SW
model=sg13_lv_pmos
spiceprefix=X
w=192u
l=1u
ng=96
m=1
as=37.08p
ad=36.48p
ps=233.1u
pd=228.5u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -60 -160 0 0 {name=l3 lab=VSS}
N -60 -160 -20 -160 {}
N 20 -160 40 -160 {}
N 40 -160 40 -200 {}
N 40 -200 20 -200 {}
N 20 -130 20 -60 {}
T {always on, one 2/1
finger per unit} 40 -120 0 0 0.2 0.2 {}
T {Bit 0} 260 -500 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 280 -300 0 0 {name=MU0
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
C {lab_pin.sym} 220 -300 0 0 {name=l4 lab=VG}
N 220 -300 260 -300 {}
N 300 -330 300 -400 {}
N 300 -300 320 -300 {}
N 320 -300 320 -400 {}
N 300 -270 300 -190 {}
C {lab_wire.sym} 300 -230 0 0 {name=l5 lab=DRAIN0}
T {1 LSB of unit fingers} 320 -265 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 280 -160 0 0 {name=MS0
model=sg13_lv_pmos
spiceprefix=X
w=2u
l=1u
ng=1
m=1
as=0.68p
ad=0.68p
ps=4.68u
pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 220 -160 0 0 {name=l6 lab=SWITCH0}
N 220 -160 260 -160 {}
N 300 -160 320 -160 {}
N 320 -160 320 -200 {}
N 320 -200 300 -200 {}
N 300 -130 300 -60 {}
T {2/1 per unit, 21 mV
at 0.4 V slow_cold} 320 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 280 80 0 0 {name=MIP0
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
C {sg13g2_pr/sg13_lv_nmos.sym} 280 180 0 0 {name=MIN0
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
N 300 50 300 20 {}
N 300 80 320 80 {}
N 320 80 320 20 {}
N 300 110 300 150 {}
N 300 210 300 300 {}
N 300 180 320 180 {}
N 320 180 320 300 {}
N 260 80 240 80 {}
N 240 80 240 180 {}
N 240 180 260 180 {}
N 240 150 200 150 {}
N 300 120 360 120 {}
C {lab_pin.sym} 360 120 0 1 {name=l7 lab=SWITCH0}
T {Bit 1} 540 -500 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 -300 0 0 {name=MU1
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
C {lab_pin.sym} 500 -300 0 0 {name=l8 lab=VG}
N 500 -300 540 -300 {}
N 580 -330 580 -400 {}
N 580 -300 600 -300 {}
N 600 -300 600 -400 {}
N 580 -270 580 -190 {}
C {lab_wire.sym} 580 -230 0 0 {name=l9 lab=DRAIN1}
T {2 LSB of unit fingers} 600 -265 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 -160 0 0 {name=MS1
model=sg13_lv_pmos
spiceprefix=X
w=4u
l=1u
ng=2
m=1
as=1.36p
ad=0.76p
ps=9.36u
pd=4.76u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 500 -160 0 0 {name=l10 lab=SWITCH1}
N 500 -160 540 -160 {}
N 580 -160 600 -160 {}
N 600 -160 600 -200 {}
N 600 -200 580 -200 {}
N 580 -130 580 -60 {}
T {one 2/1 finger
per unit} 600 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 80 0 0 {name=MIP1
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
C {sg13g2_pr/sg13_lv_nmos.sym} 560 180 0 0 {name=MIN1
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
N 580 50 580 20 {}
N 580 80 600 80 {}
N 600 80 600 20 {}
N 580 110 580 150 {}
N 580 210 580 300 {}
N 580 180 600 180 {}
N 600 180 600 300 {}
N 540 80 520 80 {}
N 520 80 520 180 {}
N 520 180 540 180 {}
N 520 150 480 150 {}
N 580 120 640 120 {}
C {lab_pin.sym} 640 120 0 1 {name=l11 lab=SWITCH1}
T {Bit 2} 820 -500 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 -300 0 0 {name=MU2
model=sg13_lv_pmos
spiceprefix=X
w=4u
l=10u
ng=4
m=1
as=1.06p
ad=0.76p
ps=8.12u
pd=5.52u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 780 -300 0 0 {name=l12 lab=VG}
N 780 -300 820 -300 {}
N 860 -330 860 -400 {}
N 860 -300 880 -300 {}
N 880 -300 880 -400 {}
N 860 -270 860 -190 {}
C {lab_wire.sym} 860 -230 0 0 {name=l13 lab=DRAIN2}
T {4 LSB of unit fingers} 880 -265 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 -160 0 0 {name=MS2
model=sg13_lv_pmos
spiceprefix=X
w=8u
l=1u
ng=4
m=1
as=2.12p
ad=1.52p
ps=14.12u
pd=9.52u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 780 -160 0 0 {name=l14 lab=SWITCH2}
N 780 -160 820 -160 {}
N 860 -160 880 -160 {}
N 880 -160 880 -200 {}
N 880 -200 860 -200 {}
N 860 -130 860 -60 {}
T {one 2/1 finger
per unit} 880 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 80 0 0 {name=MIP2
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
C {sg13g2_pr/sg13_lv_nmos.sym} 840 180 0 0 {name=MIN2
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
N 860 50 860 20 {}
N 860 80 880 80 {}
N 880 80 880 20 {}
N 860 110 860 150 {}
N 860 210 860 300 {}
N 860 180 880 180 {}
N 880 180 880 300 {}
N 820 80 800 80 {}
N 800 80 800 180 {}
N 800 180 820 180 {}
N 800 150 760 150 {}
N 860 120 920 120 {}
C {lab_pin.sym} 920 120 0 1 {name=l15 lab=SWITCH2}
T {Bit 3} 1100 -500 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1120 -300 0 0 {name=MU3
model=sg13_lv_pmos
spiceprefix=X
w=8u
l=10u
ng=8
m=1
as=1.82p
ad=1.52p
ps=13.64u
pd=11.04u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1060 -300 0 0 {name=l16 lab=VG}
N 1060 -300 1100 -300 {}
N 1140 -330 1140 -400 {}
N 1140 -300 1160 -300 {}
N 1160 -300 1160 -400 {}
N 1140 -270 1140 -190 {}
C {lab_wire.sym} 1140 -230 0 0 {name=l17 lab=DRAIN3}
T {8 LSB of unit fingers} 1160 -265 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1120 -160 0 0 {name=MS3
model=sg13_lv_pmos
spiceprefix=X
w=16u
l=1u
ng=8
m=1
as=3.64p
ad=3.04p
ps=23.64u
pd=19.04u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1060 -160 0 0 {name=l18 lab=SWITCH3}
N 1060 -160 1100 -160 {}
N 1140 -160 1160 -160 {}
N 1160 -160 1160 -200 {}
N 1160 -200 1140 -200 {}
N 1140 -130 1140 -60 {}
T {one 2/1 finger
per unit} 1160 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1120 80 0 0 {name=MIP3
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
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 180 0 0 {name=MIN3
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
N 1140 50 1140 20 {}
N 1140 80 1160 80 {}
N 1160 80 1160 20 {}
N 1140 110 1140 150 {}
N 1140 210 1140 300 {}
N 1140 180 1160 180 {}
N 1160 180 1160 300 {}
N 1100 80 1080 80 {}
N 1080 80 1080 180 {}
N 1080 180 1100 180 {}
N 1080 150 1040 150 {}
N 1140 120 1200 120 {}
C {lab_pin.sym} 1200 120 0 1 {name=l19 lab=SWITCH3}
T {Bit 4} 1380 -500 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -300 0 0 {name=MU4
model=sg13_lv_pmos
spiceprefix=X
w=16u
l=10u
ng=16
m=1
as=3.34p
ad=3.04p
ps=24.68u
pd=22.08u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1340 -300 0 0 {name=l20 lab=VG}
N 1340 -300 1380 -300 {}
N 1420 -330 1420 -400 {}
N 1420 -300 1440 -300 {}
N 1440 -300 1440 -400 {}
N 1420 -270 1420 -190 {}
C {lab_wire.sym} 1420 -230 0 0 {name=l21 lab=DRAIN4}
T {16 LSB of unit fingers} 1440 -265 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -160 0 0 {name=MS4
model=sg13_lv_pmos
spiceprefix=X
w=32u
l=1u
ng=16
m=1
as=6.68p
ad=6.08p
ps=42.68u
pd=38.08u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1340 -160 0 0 {name=l22 lab=SWITCH4}
N 1340 -160 1380 -160 {}
N 1420 -160 1440 -160 {}
N 1440 -160 1440 -200 {}
N 1440 -200 1420 -200 {}
N 1420 -130 1420 -60 {}
T {one 2/1 finger
per unit} 1440 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 80 0 0 {name=MIP4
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
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 180 0 0 {name=MIN4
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
N 1420 50 1420 20 {}
N 1420 80 1440 80 {}
N 1440 80 1440 20 {}
N 1420 110 1420 150 {}
N 1420 210 1420 300 {}
N 1420 180 1440 180 {}
N 1440 180 1440 300 {}
N 1380 80 1360 80 {}
N 1360 80 1360 180 {}
N 1360 180 1380 180 {}
N 1360 150 1320 150 {}
N 1420 120 1480 120 {}
C {lab_pin.sym} 1480 120 0 1 {name=l23 lab=SWITCH4}
T {Bit 5} 1660 -500 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 -300 0 0 {name=MU5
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
C {lab_pin.sym} 1620 -300 0 0 {name=l24 lab=VG}
N 1620 -300 1660 -300 {}
N 1700 -330 1700 -400 {}
N 1700 -300 1720 -300 {}
N 1720 -300 1720 -400 {}
N 1700 -270 1700 -190 {}
C {lab_wire.sym} 1700 -230 0 0 {name=l25 lab=DRAIN5}
T {32 LSB of unit fingers} 1720 -265 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 -160 0 0 {name=MS5
model=sg13_lv_pmos
spiceprefix=X
w=64u
l=1u
ng=32
m=1
as=12.76p
ad=12.16p
ps=80.76u
pd=76.16u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1620 -160 0 0 {name=l26 lab=SWITCH5}
N 1620 -160 1660 -160 {}
N 1700 -160 1720 -160 {}
N 1720 -160 1720 -200 {}
N 1720 -200 1700 -200 {}
N 1700 -130 1700 -60 {}
T {one 2/1 finger
per unit} 1720 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 80 0 0 {name=MIP5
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
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 180 0 0 {name=MIN5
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
N 1700 50 1700 20 {}
N 1700 80 1720 80 {}
N 1720 80 1720 20 {}
N 1700 110 1700 150 {}
N 1700 210 1700 300 {}
N 1700 180 1720 180 {}
N 1720 180 1720 300 {}
N 1660 80 1640 80 {}
N 1640 80 1640 180 {}
N 1640 180 1660 180 {}
N 1640 150 1600 150 {}
N 1700 120 1760 120 {}
C {lab_pin.sym} 1760 120 0 1 {name=l27 lab=SWITCH5}
T {Switch drive} -20 0 0 0 0.3 0.3 {}
N 240 20 1720 20 {}
C {lab_pin.sym} 240 20 0 0 {name=l28 lab=VDD}
N -240 -240 -160 -240 {}
C {sg13g2_pr/cap_cpara.sym} -160 -210 0 0 {name=CVG
model=cparasitic
spiceprefix=X
C=50f}
N -160 -180 -160 300 {}
T {VG routing} -180 -200 0 1 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1780 -30 0 0 {name=CIREF
model=cparasitic
spiceprefix=X
C=50f}
N 1780 0 1780 300 {}
T {IREF routing} 1800 -20 0 0 0.2 0.2 {}
T {Unit finger 1/10 um, the W/L of the core branch PMOS. Switch finger 2/1 um, one per unit finger.
Inverters 0.5/0.5 um, static drive, long L for leakage.} -240 360 0 0 0.2 0.2 {}
T {Every series switch sits in its own n-well with the body on its source. With the body on VDD the
back bias raises the drop at slow_cold and IREF = 0.4 V from 21 mV to 93 mV.} -240 410 0 0 0.2 0.2 {}
T {Each switch has one finger per unit finger, so the off leakage of the array stays proportional to the
off weight. At fast_hot it then lowers the step by 0.7 % instead of showing up as DNL at the major carries.} -240 460 0 0 0.2 0.2 {}
T {The devices stay in this order in the file, because their order in the netlist decides which mismatch
draw each one takes for a given seed.} -240 510 0 0 0.2 0.2 {}
