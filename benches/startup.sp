wl_top start-up from a 1 ms supply ramp and from a reference held at zero current
.include $ROOT/build/record/params.spice
.option reltol=1e-4 method=gear cshunt=3e-14
* The 30 fF shunt on every node lets ngspice through the reference's turn-on at the fast corners,
* where it otherwise stops with too small a time step; 0.1 fF failed at fast, and 10 fF, which
* serves the supply and tune benches, at fast and fs once the hold devices' level shifts were added.
* On a loop node it is 0.3 % of the capacitor and some 12 % of the node's own parasitic capacitance.
.param phase = 0

* SUPPLY
* In phase 0 the supply rises from zero in 1 ms. In phase 1 it is up from the start and two switches
* hold the reference's gates at their rails through the operating point, then let go at 10 us. Phase 2
* is the block's own operating point, with which both runs must end; its supply is a plain DC source,
* because the pseudo-transient that finds it at the fast corner fails with a ramped piecewise one.
.if (phase == 0)
Vdd vdd 0 pwl(0 0 1m {vdd})
.else
Vdd vdd 0 {vdd}
.endif
Vss vss 0 0
.if (phase == 1)
Vhold hold 0 pwl(0 1 10u 1 11u 0)
Sgn xdut.x1.gn vss hold 0 hold_switch
Sgp xdut.x1.gp vdd hold 0 hold_switch
.model hold_switch sw vt=0.5 vh=0.1 ron=1 roff=1e15
.endif

Xdut iin iout span_lo span_hi tune vdd vss wl_top

* SIGNAL PINS AND TUNING DIVIDER
* The tap sits at the sized fc.
Iin iin vss 0
Vout iout vss {rec_vout}
Rlow span_lo tune {rec_divider_min * rec_tap_fraction}
Rhigh tune span_hi {rec_divider_min * (1 - rec_tap_fraction)}

* RUNS
* Ib is section 1's, read at the generator's output device; the probe names a schematic device,
* which an extracted netlist renumbers. The post script finds when Ib and the supply current last
* leave 10% of the block's operating point, and refuses a run that ends outside that band. On its
* way up the channel can rest for tens of milliseconds near an unstable state, and how long depends
* on the integration's steps, so the largest step is fixed rather than left to follow the run's
* length. The ramp's run tries Newton's method at zero supply first, because at the fast corner the
* pseudo-transient alone stops there with too small a step. A reset drops the optran setting, so it
* is given again. The operating point starts Newton's method from the tt solution at the sized fc's
* tap, as on the supply bench; the runs from zero take no nodeset.
.param tap_point = {phase == 2 ? 1 : -1}
.include $ROOT/benches/top.nodeset
.control
save vdd#branch @n.xdut.x1.xp1c.nsg13_hv_pmos[ids]
optran 1 0 0 20u 20m 0
tran 10u 40m 0 10u
let ib_na = @n.xdut.x1.xp1c.nsg13_hv_pmos[ids] * 1e9
let idd_na = -i(vdd) * 1e9
wrdata startup_ramp.txt ib_na idd_na

alterparam phase = 1
reset
save vdd#branch @n.xdut.x1.xp1c.nsg13_hv_pmos[ids] xdut.x1.gn xdut.x1.gp
optran 0 0 0 20u 20m 0
tran 10u 40m 0 10u
let ib_na = @n.xdut.x1.xp1c.nsg13_hv_pmos[ids] * 1e9
let idd_na = -i(vdd) * 1e9
wrdata startup_zero.txt ib_na idd_na
meas tran gn_held find v(xdut.x1.gn) at=5u
meas tran gp_held find v(xdut.x1.gp) at=5u

alterparam phase = 2
reset
optran 1 0 0 10u 250m 1m
op
let ib_dc_na = @n.xdut.x1.xp1c.nsg13_hv_pmos[ids] * 1e9
let idd_dc_na = -i(vdd) * 1e9
print ib_dc_na idd_dc_na
.endc
.end
