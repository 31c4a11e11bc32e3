v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -200 80 -200 {}
L 4 80 -200 80 200 {}
L 4 80 200 -80 200 {}
L 4 -80 200 -80 -200 {}
B 5 -102.5 -182.5 -97.5 -177.5 {name=iin dir=inout}
L 7 -100 -180 -80 -180 {}
T {iin} -75 -186 0 0 0.2 0.2 {}
B 5 -102.5 -162.5 -97.5 -157.5 {name=ib1 dir=inout}
L 7 -100 -160 -80 -160 {}
T {ib1} -75 -166 0 0 0.2 0.2 {}
B 5 -102.5 -142.5 -97.5 -137.5 {name=iq1 dir=inout}
L 7 -100 -140 -80 -140 {}
T {iq1} -75 -146 0 0 0.2 0.2 {}
B 5 -102.5 -122.5 -97.5 -117.5 {name=ibias1 dir=inout}
L 7 -100 -120 -80 -120 {}
T {ibias1} -75 -126 0 0 0.2 0.2 {}
B 5 -102.5 -102.5 -97.5 -97.5 {name=idc1 dir=inout}
L 7 -100 -100 -80 -100 {}
T {idc1} -75 -106 0 0 0.2 0.2 {}
B 5 -102.5 -82.5 -97.5 -77.5 {name=ib2 dir=inout}
L 7 -100 -80 -80 -80 {}
T {ib2} -75 -86 0 0 0.2 0.2 {}
B 5 -102.5 -62.5 -97.5 -57.5 {name=iq2 dir=inout}
L 7 -100 -60 -80 -60 {}
T {iq2} -75 -66 0 0 0.2 0.2 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=ibias2 dir=inout}
L 7 -100 -40 -80 -40 {}
T {ibias2} -75 -46 0 0 0.2 0.2 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=idc2 dir=inout}
L 7 -100 -20 -80 -20 {}
T {idc2} -75 -26 0 0 0.2 0.2 {}
B 5 97.5 -182.5 102.5 -177.5 {name=iout dir=inout}
L 7 100 -180 80 -180 {}
T {iout} 75 -186 0 1 0.2 0.2 {}
B 5 -42.5 -222.5 -37.5 -217.5 {name=vdd dir=inout}
L 7 -40 -220 -40 -200 {}
T {vdd} -48 -196 0 0 0.2 0.2 {}
B 5 -42.5 217.5 -37.5 222.5 {name=vss dir=inout}
L 7 -40 220 -40 200 {}
T {vss} -48 182 0 0 0.2 0.2 {}
T {@symname} -80 225 0 0 0.25 0.25 {}
T {@name} -80 -245 0 0 0.25 0.25 {}
