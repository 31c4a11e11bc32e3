v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -120 80 -120 {}
L 4 80 -120 80 120 {}
L 4 80 120 -80 120 {}
L 4 -80 120 -80 -120 {}
B 5 -102.5 -102.5 -97.5 -97.5 {name=iin dir=inout}
L 7 -100 -100 -80 -100 {}
T {iin} -75 -106 0 0 0.2 0.2 {}
B 5 -102.5 -82.5 -97.5 -77.5 {name=ib dir=inout}
L 7 -100 -80 -80 -80 {}
T {ib} -75 -86 0 0 0.2 0.2 {}
B 5 -102.5 -62.5 -97.5 -57.5 {name=iq dir=inout}
L 7 -100 -60 -80 -60 {}
T {iq} -75 -66 0 0 0.2 0.2 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=ibias dir=inout}
L 7 -100 -40 -80 -40 {}
T {ibias} -75 -46 0 0 0.2 0.2 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=idc dir=inout}
L 7 -100 -20 -80 -20 {}
T {idc} -75 -26 0 0 0.2 0.2 {}
B 5 97.5 -102.5 102.5 -97.5 {name=iout dir=inout}
L 7 100 -100 80 -100 {}
T {iout} 75 -106 0 1 0.2 0.2 {}
B 5 -42.5 -142.5 -37.5 -137.5 {name=vdd dir=inout}
L 7 -40 -140 -40 -120 {}
T {vdd} -48 -116 0 0 0.2 0.2 {}
B 5 -42.5 137.5 -37.5 142.5 {name=vss dir=inout}
L 7 -40 140 -40 120 {}
T {vss} -48 102 0 0 0.2 0.2 {}
T {@symname} -80 145 0 0 0.25 0.25 {}
T {@name} -80 -165 0 0 0.25 0.25 {}
