wl_bias start-up from a 1 ms supply ramp and from a reference held at zero current
.include $ROOT/build/record/params.spice
.option reltol=1e-4 method=gear
.param ramp = 1

* SUPPLY
* With ramp = 1 the supply rises from zero in 1 ms. With ramp = 0 it is up from the start and two
* switches hold the reference's gates at their rails through the operating point, then let go at 10 us.
Vdd vdd 0 pwl(0 {vdd * (1 - ramp)} 1m {vdd})
Vss vss 0 0
Vhold hold 0 pwl(0 {1 - ramp} 10u {1 - ramp} 11u 0)
Sgn xdut.gn vss hold 0 hold_switch
Sgp xdut.gp vdd hold 0 hold_switch
.model hold_switch sw vt=0.5 vh=0.1 ron=1 roff=1e15

Xdut tune span_lo span_hi ib1a ib1b ib1c ib1d ib2a ib2b ib2c ib2d iq1 iq2 iin1 idc1 iin2 idc2 vdd vss wl_bias

* TUNING DIVIDER
Rlow span_lo tune {rec_divider_min * rec_tap_fraction}
Rhigh tune span_hi {rec_divider_min * (1 - rec_tap_fraction)}

* CHANNEL INPUTS
Vib1a ib1a 0 0.5
Vib1b ib1b 0 0.5
Vib1c ib1c 0 0.5
Vib1d ib1d 0 0.5
Vib2a ib2a 0 0.5
Vib2b ib2b 0 0.5
Vib2c ib2c 0 0.5
Vib2d ib2d 0 0.5
Viq1 iq1 0 {vdd - 0.6}
Viq2 iq2 0 {vdd - 0.6}
Viin1 iin1 0 {vdd - 0.6}
Vidc1 idc1 0 {vdd - 0.6}
Viin2 iin2 0 {vdd - 0.6}
Vidc2 idc2 0 {vdd - 0.6}

* RUNS
* The post script finds when Ib and the supply current last leave 10% of their final values. A reset
* drops the optran setting, so it is given again for the held operating point.
.control
optran 0 0 0 20u 20m 0
tran 10u 25m
let ib_na = i(vib1a) * 1e9
let idd_na = -i(vdd) * 1e9
wrdata startup_ramp.txt ib_na idd_na
alterparam ramp = 0
reset
optran 0 0 0 20u 20m 0
tran 10u 25m
let ib_na = i(vib1a) * 1e9
let idd_na = -i(vdd) * 1e9
wrdata startup_zero.txt ib_na idd_na
meas tran gn_held find v(xdut.gn) at=5u
meas tran gp_held find v(xdut.gp) at=5u
.endc
.end
