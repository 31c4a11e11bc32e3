wl_top centre frequency and Q at both ends of the tuning span, with the lowest tuning divider
.include $ROOT/build/record/params.spice
.option reltol=1e-4 method=gear cshunt=1e-14
* The 10 fF shunt on every node lets ngspice through the reference's turn-on at the fast corner
* and at the -40 C crossings, where it otherwise stops with too small a time step; 0.1 and 1 fF
* each failed at one of them. On a loop node it is 0.1 % of the capacitor and some 4 % of the
* node's own parasitic capacitance.
.param tap_point = 0

Vdd vdd 0 {vdd}
Vss vss 0 0
Xdut iin iout span_lo span_hi tune vdd vss wl_top

* SIGNAL PINS
Iin iin vss dc 0 ac 1
Vout iout vss dc {rec_vout}

* TUNING DIVIDER
* tap_point 0 puts the tap on span_lo and 2 on span_hi.
Rlow span_lo tune {tap_point == 0 ? 1 : rec_divider_min}
Rhigh tune span_hi {tap_point == 0 ? rec_divider_min : 1}

* RESPONSES
* Each operating point starts Newton's method from the tt solution at its tap and falls back to a
* 250 ms pseudo-transient with a ramped supply, as on the supply bench, which also gives why span_hi
* takes 5 us steps. Each sweep runs from a
* thousandth to ten times the record's fc scaled by the span, wide enough that a channel which has
* left its intended state still shows a peak, and the post script finds it and its half-power edges.
.include $ROOT/benches/top.nodeset
.control
optran 1 0 0 10u 250m 1m
let centre = rec_fc * rec_span_low_factor
let start = centre / 1000
let stop = centre * 10
ac dec 100 $&start $&stop
let response = mag(i(vout))
let point = 0
while point < length(frequency)
  let hertz = real(frequency[point])
  let magnitude = response[point]
  echo "low_point $&hertz $&magnitude"
  let point = point + 1
end

alterparam tap_point = 2
reset
optran 1 0 0 5u 250m 1m
let centre = rec_fc * rec_span_high_factor
let start = centre / 1000
let stop = centre * 10
ac dec 100 $&start $&stop
let response = mag(i(vout))
let point = 0
while point < length(frequency)
  let hertz = real(frequency[point])
  let magnitude = response[point]
  echo "high_point $&hertz $&magnitude"
  let point = point + 1
end
print rec_fc rec_span_low_factor rec_span_high_factor
.endc
.end
