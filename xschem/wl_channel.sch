v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -200 -600 0 1 {name=p1 lab=iin}
C {devices/iopin.sym} -200 -580 0 1 {name=p2 lab=iout}
C {devices/iopin.sym} -200 -560 0 1 {name=p3 lab=ib1}
C {devices/iopin.sym} -200 -540 0 1 {name=p4 lab=iq1}
C {devices/iopin.sym} -200 -520 0 1 {name=p5 lab=ibias1}
C {devices/iopin.sym} -200 -500 0 1 {name=p6 lab=idc1}
C {devices/iopin.sym} -200 -480 0 1 {name=p7 lab=ib2}
C {devices/iopin.sym} -200 -460 0 1 {name=p8 lab=iq2}
C {devices/iopin.sym} -200 -440 0 1 {name=p9 lab=ibias2}
C {devices/iopin.sym} -200 -420 0 1 {name=p10 lab=idc2}
C {devices/iopin.sym} -200 -400 0 1 {name=p11 lab=vdd}
C {devices/iopin.sym} -200 -380 0 1 {name=p12 lab=vss}
C {wl_section_q4.sym} 0 0 0 0 {name=x1}
C {devices/lab_pin.sym} -100 -100 0 0 {name=l1 lab=iin}
C {devices/lab_pin.sym} -100 -80 0 0 {name=l2 lab=ib1}
C {devices/lab_pin.sym} -100 -60 0 0 {name=l3 lab=iq1}
C {devices/lab_pin.sym} -100 -40 0 0 {name=l4 lab=ibias1}
C {devices/lab_pin.sym} -100 -20 0 0 {name=l5 lab=idc1}
C {devices/lab_pin.sym} 100 -100 0 1 {name=l6 lab=out1}
C {devices/lab_pin.sym} -40 -140 0 0 {name=l7 lab=vdd}
C {devices/lab_pin.sym} -40 140 0 0 {name=l8 lab=vss}
C {wl_mirror.sym} 400 200 0 0 {name=xm}
C {devices/lab_pin.sym} 300 180 0 0 {name=l9 lab=out1}
C {devices/lab_pin.sym} 500 180 0 1 {name=l10 lab=in2}
C {devices/lab_pin.sym} 360 260 0 0 {name=l11 lab=vss}
C {wl_section_q1.sym} 800 0 0 0 {name=x2}
C {devices/lab_pin.sym} 700 -100 0 0 {name=l12 lab=in2}
C {devices/lab_pin.sym} 700 -80 0 0 {name=l13 lab=ib2}
C {devices/lab_pin.sym} 700 -60 0 0 {name=l14 lab=iq2}
C {devices/lab_pin.sym} 700 -40 0 0 {name=l15 lab=ibias2}
C {devices/lab_pin.sym} 700 -20 0 0 {name=l16 lab=idc2}
C {devices/lab_pin.sym} 900 -100 0 1 {name=l17 lab=iout}
C {devices/lab_pin.sym} 760 -140 0 0 {name=l18 lab=vdd}
C {devices/lab_pin.sym} 760 140 0 0 {name=l19 lab=vss}
