wl_top saturation margin of every MOS at span_lo, at the sized fc's tap and at span_hi, with the lowest tuning divider
.include $ROOT/build/record/params.spice
.option reltol=1e-4 method=gear cshunt=1e-14
* The 10 fF node shunt is the supply and tune benches' own, so the three benches share one operating point.
.param tap_point = 1

Vdd vdd 0 {vdd}
Vss vss 0 0
Xdut iin iout span_lo span_hi tune vdd vss wl_top

* SIGNAL PINS
Iin iin vss 0
Vout iout vss {rec_vout}

* TUNING DIVIDER
* tap_point 0 puts the tap on span_lo, 1 on the sized fc's tap and 2 on span_hi.
Rlow span_lo tune {tap_point == 0 ? 1 : (tap_point == 1 ? rec_divider_min * rec_tap_fraction : rec_divider_min)}
Rhigh tune span_hi {tap_point == 2 ? 1 : (tap_point == 1 ? rec_divider_min * (1 - rec_tap_fraction) : rec_divider_min)}

* OPERATING POINTS
* Each point starts Newton's method from the tt solution at its tap and falls back to the supply
* bench's 250 ms pseudo-transient, in 5 us steps at span_hi as there. show then lists every OSDI
* instance, the PSP MOS and the rppd, under its full name, one block of lines each with altshow.
* PSP reports vds and vdss after it has swapped source and drain to make vds positive, and sets
* sdint to -1 where it did, so sdint is printed with them. tk is the device's temperature. The
* dump goes to headroom.txt, because each block's "model = ..." line would read as a figure in the
* log; the log's own headroom_end marks a run that reached its end.
.include $ROOT/benches/top.nodeset
.control
set altshow
optran 1 0 0 10u 250m 1m
op
echo "headroom_point tap" > headroom.txt
show n : sdint vds vdss tk >> headroom.txt

alterparam tap_point = 2
reset
optran 1 0 0 5u 250m 1m
op
echo "headroom_point hi" >> headroom.txt
show n : sdint vds vdss tk >> headroom.txt

alterparam tap_point = 0
reset
optran 1 0 0 10u 250m 1m
op
echo "headroom_point lo" >> headroom.txt
show n : sdint vds vdss tk >> headroom.txt
echo "headroom_end" >> headroom.txt
echo "headroom_end"
.endc
.end
