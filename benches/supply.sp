wl_top supply current at span_lo, at the sized fc's tap and at span_hi, with the lowest tuning divider
.include $ROOT/build/record/params.spice
.option reltol=1e-4 method=gear cshunt=1e-14
* The 10 fF shunt on every node lets ngspice through the reference's turn-on at the fast corner
* and at the -40 C crossings, where it otherwise stops with too small a time step; 0.1 and 1 fF
* each failed at one of them. On a loop node it is 0.1 % of the capacitor and some 4 % of the
* node's own parasitic capacitance.
.param tap_point = 1

Vdd vdd 0 {vdd}
Vss vss 0 0
Xdut iin iout span_lo span_hi tune vdd vss wl_top

* SIGNAL PINS
* The input carries no DC, and the output runs into a load held at a fixed voltage.
Iin iin vss 0
Vout iout vss {rec_vout}

* TUNING DIVIDER
* tap_point 0 puts the tap on span_lo, 1 on the sized fc's tap and 2 on span_hi.
Rlow span_lo tune {tap_point == 0 ? 1 : (tap_point == 1 ? rec_divider_min * rec_tap_fraction : rec_divider_min)}
Rhigh tune span_hi {tap_point == 2 ? 1 : (tap_point == 1 ? rec_divider_min * (1 - rec_tap_fraction) : rec_divider_min)}

* OPERATING POINTS
* Newton's method starts from the tt solution at each tap (python3 benches/nodeset.py top). Where it
* fails, ngspice takes the end of a 250 ms pseudo-transient with a ramped supply; at span_lo the
* channel rests near an unstable state for some 100 ms of that at tt before it settles. Steps of
* 20 us failed at the -40 C crossings, where 10 us holds. At span_hi the pseudo-transient takes
* 5 us steps: with 10 us it stops with too small a step at the fast corner, and run without
* Newton's first try it stops at fs. A reset reloads the nodeset for the next tap and drops the
* optran setting, so that is given again. The post script adds any current that
* the block draws from the output's load.
.include $ROOT/benches/top.nodeset
.control
optran 1 0 0 10u 250m 1m
op
let vdd_ref_a = i(vdd)
let out_ref_a = i(vout)
print vdd_ref_a out_ref_a

alterparam tap_point = 2
reset
optran 1 0 0 5u 250m 1m
op
let vdd_hi_a = i(vdd)
let out_hi_a = i(vout)
print vdd_hi_a out_hi_a

alterparam tap_point = 0
reset
optran 1 0 0 10u 250m 1m
op
let vdd_lo_a = i(vdd)
let out_lo_a = i(vout)
print vdd_lo_a out_lo_a
.endc
.end
