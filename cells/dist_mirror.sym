v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
T {dist_mirror.sym   IREF to eight lane outputs and ITEST} -60 -150.0 0 0 0.2 0.2 {}
B 4 -60 -120.0 60 120.0 {}
T {@symname} -40 -135.0 0 0 0.25 0.25 {}
B 5 77.5 -102.5 82.5 -97.5 {name=VDD dir=inout}
L 4 80 -100.0 60 -100.0 {}
T {VDD} 55 -106.0 0 1 0.2 0.2 {}
B 5 77.5 -82.5 82.5 -77.5 {name=VSS dir=inout}
L 4 80 -80.0 60 -80.0 {}
T {VSS} 55 -86.0 0 1 0.2 0.2 {}
B 5 -82.5 -102.5 -77.5 -97.5 {name=IREF dir=in}
L 4 -80 -100.0 -60 -100.0 {}
T {IREF} -55 -106.0 0 0 0.2 0.2 {}
B 5 -82.5 -82.5 -77.5 -77.5 {name=HOLD dir=in}
L 4 -80 -80.0 -60 -80.0 {}
T {HOLD} -55 -86.0 0 0 0.2 0.2 {}
B 5 77.5 -62.5 82.5 -57.5 {name=IOUT7 dir=out}
L 4 80 -60.0 60 -60.0 {}
T {IOUT7} 55 -66.0 0 1 0.2 0.2 {}
B 5 77.5 -42.5 82.5 -37.5 {name=IOUT6 dir=out}
L 4 80 -40.0 60 -40.0 {}
T {IOUT6} 55 -46.0 0 1 0.2 0.2 {}
B 5 77.5 -22.5 82.5 -17.5 {name=IOUT5 dir=out}
L 4 80 -20.0 60 -20.0 {}
T {IOUT5} 55 -26.0 0 1 0.2 0.2 {}
B 5 77.5 -2.5 82.5 2.5 {name=IOUT4 dir=out}
L 4 80 0.0 60 0.0 {}
T {IOUT4} 55 -6.0 0 1 0.2 0.2 {}
B 5 77.5 17.5 82.5 22.5 {name=IOUT3 dir=out}
L 4 80 20.0 60 20.0 {}
T {IOUT3} 55 14.0 0 1 0.2 0.2 {}
B 5 77.5 37.5 82.5 42.5 {name=IOUT2 dir=out}
L 4 80 40.0 60 40.0 {}
T {IOUT2} 55 34.0 0 1 0.2 0.2 {}
B 5 77.5 57.5 82.5 62.5 {name=IOUT1 dir=out}
L 4 80 60.0 60 60.0 {}
T {IOUT1} 55 54.0 0 1 0.2 0.2 {}
B 5 77.5 77.5 82.5 82.5 {name=IOUT0 dir=out}
L 4 80 80.0 60 80.0 {}
T {IOUT0} 55 74.0 0 1 0.2 0.2 {}
B 5 77.5 97.5 82.5 102.5 {name=ITEST dir=out}
L 4 80 100.0 60 100.0 {}
T {ITEST} 55 94.0 0 1 0.2 0.2 {}
