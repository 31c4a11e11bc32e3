v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -240 -200 0 0 {name=p1 lab=r}
C {devices/iopin.sym} -240 -180 0 0 {name=p2 lab=iin}
C {devices/iopin.sym} -240 -160 0 0 {name=p3 lab=z}
C {devices/iopin.sym} -240 -140 0 0 {name=p4 lab=g3}
C {devices/iopin.sym} -240 -120 0 0 {name=p5 lab=fd}
C {devices/iopin.sym} -240 -100 0 0 {name=p6 lab=iout}
C {devices/iopin.sym} -240 -80 0 0 {name=p7 lab=vdd}
C {devices/iopin.sym} -240 -60 0 0 {name=p8 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=MA
l="tcleval($::wl(loop_l)u)"
w="tcleval($::wl(loop_unit_w)u)"
ng="tcleval($::wl(loop_fingers))"
m="tcleval($::wl(loop_units))"
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -30 3 0 {name=las lab=r}
C {devices/lab_pin.sym} 20 0 2 0 {name=lab lab=r}
C {devices/lab_pin.sym} -20 0 0 0 {name=lag lab=iin}
C {devices/lab_pin.sym} 20 30 1 0 {name=lad lab=iin}
C {sg13g2_pr/sg13_hv_pmos.sym} 160 0 0 0 {name=MB
l="tcleval($::wl(loop_l)u)"
w="tcleval($::wl(loop_unit_w)u)"
ng="tcleval($::wl(loop_fingers))"
m="tcleval($::wl(loop_units))"
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 180 -30 3 0 {name=lbs lab=z}
C {devices/lab_pin.sym} 180 0 2 0 {name=lbb lab=z}
C {devices/lab_pin.sym} 140 0 0 0 {name=lbg lab=iin}
C {devices/lab_pin.sym} 180 30 1 0 {name=lbd lab=fd}
C {sg13g2_pr/sg13_hv_pmos.sym} 320 0 0 0 {name=MC
l="tcleval($::wl(loop_l)u)"
w="tcleval($::wl(loop_unit_w)u)"
ng="tcleval($::wl(loop_fingers))"
m="tcleval($::wl(loop_units))"
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 340 -30 3 0 {name=lcs lab=z}
C {devices/lab_pin.sym} 340 0 2 0 {name=lcb lab=z}
C {devices/lab_pin.sym} 300 0 0 0 {name=lcg lab=g3}
C {devices/lab_pin.sym} 340 30 1 0 {name=lcd lab=g3}
C {sg13g2_pr/sg13_hv_pmos.sym} 480 0 0 0 {name=MD
l="tcleval($::wl(loop_l)u)"
w="tcleval($::wl(loop_unit_w)u)"
ng="tcleval($::wl(loop_fingers))"
m="tcleval($::wl(loop_units))"
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 500 -30 3 0 {name=lds lab=r}
C {devices/lab_pin.sym} 500 0 2 0 {name=ldb lab=r}
C {devices/lab_pin.sym} 460 0 0 0 {name=ldg lab=g3}
C {devices/lab_pin.sym} 500 30 1 0 {name=ldd lab=iout}
