* two operating points
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.temp 27
Vs s 0 3.3
Vg s g 0.34
Vd s d 1.0
XM d g s s sg13_hv_pmos w=16u l=2u ng=2 m=2
.control
set numdgt=10
op
let low = -i(vd)
alter vg dc = 0.40
op
let high = -i(vd)
print op1.low high
.endc
.end
