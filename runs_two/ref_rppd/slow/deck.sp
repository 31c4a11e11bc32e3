* characterise ref_rppd at slow
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_ss
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_wcs
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerDIO.lib dio_ss
.temp 85
Vr a 0 0.055
XR a 0 0 rppd w=0.5u l=2050u b=0 m=1
.control
set numdgt=10
op
let r_ohm = 0.055 / abs(i(vr))
print r_ohm
echo "characterise: end"
.endc
.end
