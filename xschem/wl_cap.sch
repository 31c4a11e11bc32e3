v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 0 -80 0 -30 {lab=top}
N 0 30 0 80 {lab=bot}
N -60 -80 0 -80 {lab=top}
N -60 80 0 80 {lab=bot}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=C1
model=cap_cmim
w="tcleval($::wl(cap_side)u)"
l="tcleval($::wl(cap_side)u)"
m="tcleval($::wl(cap_units))"
spiceprefix=X
}
C {iopin.sym} -60 -80 0 1 {name=p1 lab=top}
C {iopin.sym} -60 80 0 1 {name=p2 lab=bot}
