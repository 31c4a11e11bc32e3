v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -200 -600 0 1 {name=p1 lab=iin}
C {devices/iopin.sym} -200 -580 0 1 {name=p2 lab=iout}
C {devices/iopin.sym} -200 -560 0 1 {name=p3 lab=ib}
C {devices/iopin.sym} -200 -540 0 1 {name=p4 lab=iq}
C {devices/iopin.sym} -200 -520 0 1 {name=p5 lab=ibias}
C {devices/iopin.sym} -200 -500 0 1 {name=p6 lab=idc}
C {devices/iopin.sym} -200 -480 0 1 {name=p7 lab=vdd}
C {devices/iopin.sym} -200 -460 0 1 {name=p8 lab=vss}
C {wl_section.sym} 200 0 0 0 {name=x1}
C {devices/lab_pin.sym} 100 -100 0 0 {name=l1 lab=iin}
C {devices/lab_pin.sym} 100 -80 0 0 {name=l2 lab=ib}
C {devices/lab_pin.sym} 100 -60 0 0 {name=l3 lab=iq}
C {devices/lab_pin.sym} 100 -40 0 0 {name=l4 lab=ibias}
C {devices/lab_pin.sym} 100 -20 0 0 {name=l5 lab=idc}
C {devices/lab_pin.sym} 300 -100 0 1 {name=l6 lab=iout}
C {devices/lab_pin.sym} 160 -140 0 0 {name=l7 lab=vdd}
C {devices/lab_pin.sym} 160 140 0 0 {name=l8 lab=vss}
