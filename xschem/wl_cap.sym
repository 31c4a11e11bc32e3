v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -40 -20 40 -20 {}
L 4 40 -20 40 20 {}
L 4 40 20 -40 20 {}
L 4 -40 20 -40 -20 {}
B 5 -62.5 -2.5 -57.5 2.5 {name=top dir=inout}
L 7 -60 0 -40 0 {}
T {top} -35 -6 0 0 0.2 0.2 {}
B 5 57.5 -2.5 62.5 2.5 {name=bot dir=inout}
L 7 60 0 40 0 {}
T {bot} 35 -6 0 1 0.2 0.2 {}
T {@symname} -40 45 0 0 0.25 0.25 {}
T {@name} -40 -65 0 0 0.25 0.25 {}
