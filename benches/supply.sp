wl_top supply current at span_lo, at the sized fc's tap and at span_hi, with the lowest tuning divider
.include $ROOT/build/record/params.spice
.option reltol=1e-4 method=gear

Vdd vdd 0 {vdd}
Vss vss 0 0
Xdut iin iout span_lo span_hi tune vdd vss wl_top

* SIGNAL PINS
* The input carries no DC, and the output runs into a load held at a fixed voltage.
Iin iin vss 0
Vout iout vss {rec_vout}

* TUNING DIVIDER
Rlow span_lo tune {rec_divider_min * rec_tap_fraction}
Rhigh tune span_hi {rec_divider_min * (1 - rec_tap_fraction)}

* OPERATING POINTS
* Each operating point is the end of an 80 ms transient from all nodes at zero, as on the bias bench.
* The post script adds any current that the block draws from the output's load.
.control
optran 0 0 0 20u 80m 0
op
let vdd_ref_a = i(vdd)
let out_ref_a = i(vout)
print vdd_ref_a out_ref_a
alter rlow = rec_divider_min
alter rhigh = 1
op
let vdd_hi_a = i(vdd)
let out_hi_a = i(vout)
print vdd_hi_a out_hi_a
alter rlow = 1
alter rhigh = rec_divider_min
op
let vdd_lo_a = i(vdd)
let out_lo_a = i(vout)
print vdd_lo_a out_lo_a
.endc
.end
