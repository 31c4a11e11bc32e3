wl_top centre frequency and Q at both ends of the tuning span, with the lowest tuning divider
.include $ROOT/build/record/params.spice
.option reltol=1e-4 method=gear

Vdd vdd 0 {vdd}
Vss vss 0 0
Xdut iin iout span_lo span_hi tune vdd vss wl_top

* SIGNAL PINS
Iin iin vss dc 0 ac 1
Vout iout vss dc {rec_vout}

* TUNING DIVIDER
* The tap sits at span_lo for the first point and at span_hi for the second.
Rlow span_lo tune 1
Rhigh tune span_hi {rec_divider_min}

* RESPONSES
* fc is the geometric mean of the two -3 dB points, which the cascade of two sections on one centre
* keeps symmetric in log frequency, and Q is fc over their distance. Each operating point is the end
* of a 100 ms transient from all nodes at zero; span_lo needs most of it.
.control
optran 0 0 0 20u 100m 0
op
ac dec 400 10 100k
let gain = mag(i(vout))
meas ac peak_low max gain
let edge = peak_low / sqrt(2)
meas ac below_low when gain=edge rise=1
meas ac above_low when gain=edge fall=1
let fc_low_hz = sqrt(below_low * above_low)
let q_low = fc_low_hz / (above_low - below_low)
print fc_low_hz q_low
alter rlow = rec_divider_min
alter rhigh = 1
op
ac dec 400 10 100k
let gain = mag(i(vout))
meas ac peak_high max gain
let edge = peak_high / sqrt(2)
meas ac below_high when gain=edge rise=1
meas ac above_high when gain=edge fall=1
let fc_high_hz = sqrt(below_high * above_high)
let q_high = fc_high_hz / (above_high - below_high)
print fc_high_hz q_high
.endc
.end
