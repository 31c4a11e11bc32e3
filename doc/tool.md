# Sizing tool

The tool sizes the channel from a request of centre frequency, Q and current budget. It works from tables that it characterises itself in ngspice, chooses every geometry from characterised candidates, derives the currents from the equations below, and holds class A and the budget at every corner and crossing. The result is a sizing record, Tcl that the schematics, the layout generators and the benches read through the array ::wl, so a size is written in one place only. A second command predicts the channel's figures from the record at every corner and crossing.

The default request's record is sizing/fc1k_q4_1u.tcl, written by `bin/weakloop size fc=1k q=4 budget=1u -list slow_cold,fast_wcs,fast_hot_bcs,fast_hot_3v0`. Its predictions are in sizing/fc1k_q4_1u.predict.tsv beside it, written by `bin/weakloop predict sizing/fc1k_q4_1u.tcl`. Unless another run is named, every figure below for the default request is the record's.

The package is split by what each part knows:

| file | holds |
|---|---|
| tcl/request.tcl | the request's keys, suffixes and limits, and the record's name |
| tcl/model.tcl | the design choices and the circuit model: Ib, the sections' Q, loop phase, class A, supply, mismatch, the bias tree, and the derivation of a record from its inputs |
| tcl/tables.tcl | the characterised tables and their gate-voltage readings, the kit's mismatch library, the node tables and the drawn areas |
| tcl/geometry.tcl | the candidates of each role, the choosers and the drawn sizes of a chosen geometry |
| tcl/size.tcl | the size command, its refusals and the record writer |
| tcl/predict.tcl | the predictions at every corner and crossing |
| tcl/record.tcl | the record loader and the views the benches read |

## The request

fc lies between 50 Hz and 20 kHz and Q between 0.5 and 10. The budget is positive and at most 10 uA. The tool sizes the currents from fc, Q and the target input, never from the budget, which only caps the supply at the sized fc's tap. Within that range the tool sizes fewer requests than it parses. The tuning span runs Ib from a tenth to 14.4 times its value at the sized fc, so at the low end the loop devices carry less than the fit of their characterisation holds at 85 C (196 pA at slow), and at the high end a flipped follower's 8 Ib leaves the tabled currents, up to 1 uA. At Q 4 and a 1 uA budget this sizes fc from 400 Hz to 2 kHz with the four listed crossings, and 3 kHz with slow_bcs listed as well. Each refusal names the device, its current and the corner. The requests that draw most are then 3 kHz at Q 4, which draws 1.03 uA at the hot crossings, so 10 uA is far above any request the tool can size (size-budget-most-held in tests/tcl/size.test).

A suffix joins the number's exponent before the number is read, so 1000n and 1u are the same request to the last bit, and the record's name reads back exactly as the parsed values. Two requests share a name only when they are one request (fc=1000.0004 is fc1p0000004k). A value that was given with a suffix is echoed with how it was read.

A refusal prints one failure a line, the one furthest past its limit first, and then what can change: the -list option that accepts the failing crossings, the budget that serves every failing corner, and the highest fc and Q that serve the budget there. The last two are estimated with the refused request's geometry and n, by bisection on the record's derivation, and cut down to four and three significant digits. For fc=2.5k q=4 budget=1u -list slow_cold,fast_wcs,fast_hot_bcs,fast_hot_3v0 the refusal offers budget=1.001u, fc=2495 and q=3.99, and each of these is sized in full without a refusal (size-refusal-hints-serve in tests/tcl/size.test). Every refused request exits with status 2, and a failure of the tool itself (a missing table, an unreadable file) with 1.

## The record

A record holds its inputs first, which are the request, the design choices, the figures taken from the characterisation, the chosen geometry and the drawn cells' node table and areas. The values derived from them follow. A record with listed crossings names them in its head, with each condition that fails there, and says plainly where the channel draws more than its budget.

Loading a record derives its values again and refuses one that departs by more than one part in a million, naming the key, both values and the file (design review R14, in doc/design_review.rst). Its inputs are then held against where the tool takes them:

- every design choice and the first-order cell's settings against the tool's own
- the mismatch figures against the kit's library
- each geometry name against char/devices.txt: it must be a candidate of its role, and every drawn size (W, L, fingers, units, the capacitor's side and unit count, the follower cascode and the devices drawn without characterisation) must be what that geometry gives
- the corner names: least_corner and greatest_corner must be corners of the specification, bcs_corner a corner or crossing with bcs passives, and every listed name a crossing, each characterised for the loop geometry
- c and c_bcs, ref_r, n_n and n against the characterised tables of the chosen geometries

The section's loop-phase weights (section_f and its kin), plate_f and the drawn areas are inputs that the sizing works out from the node tables and areas.tsv, and they are not held against those files when a record loads.

`tclsh tcl/write_record.tcl RECORD FOLDER` loads a record and writes FOLDER/params.spice, the parameters that the decks include, and FOLDER/record.json, the whole record with its source and predictions paths. The Python benches and checks read that copy through benches/sizing_record.py and nothing else.

## Characterisation

`bin/weakloop characterise` sweeps the gate of every geometry in char/devices.txt in ngspice at the five corners of the specification and the five crossings in char/crossings.toml, and writes one table for each geometry in char/. Each device is wired as the channel wires it, with the loop PMOS bulk at its source and the mirror devices' bulk on their rail. A row gives:

- I0 and n of I = I0 exp(Vgs/(n Vt)), fitted over two decades from 100 times the current at Vgs = 0
- n at 1 nA and at 100 nA
- the currents where the fit departs by 10 %
- the current at Vgs = 0
- the junction leakage into the drain at the operating Vds
- the gate capacitance at 1 nA

Where the local slope factor at 1 nA or 100 nA exceeds the fitted n by more than 15 %, about an inversion coefficient of 0.17 in the EKV model, the cell reads not_wi instead of a number, so a reader that needs it stops and names it. In the committed tables this marks n at 100 nA of the mirror, cascode PMOS, budget and Q-path geometries at every corner.

A MOS row also gives |Vgs| where the swept current first reaches 100 pA, 1 nA, 10 nA, 100 nA, 200 nA, 500 nA and 1 uA (vgs_100p_v to vgs_1u_v), interpolated in ln I between the two rows around it. A level that the current already exceeds at Vgs = 0 reads below_sweep, and one that the sweep never reaches by 1.5 V reads above_sweep. A reader that needs such a cell stops and names the table, corner and column. `weakloop::tables::vgs_at` gives |Vgs| at any current from 100 pA to 1 uA by interpolating in ln I between the levels, and refuses a current outside them or next to a marked level, naming the geometry, corner and current. In the committed tables only 1 uA is marked, for the 1/10 um level shift at every corner and the 1/10 um hold device at slow, fs, slow_cold and slow_bcs. Above weak inversion Vgs grows faster than ln I, so between two levels vgs_at reads high. The levels at 200 nA and 500 nA keep this within a few millivolts where the rail diodes work: at 430 nA the 2/2 um diode reads 2 mV above the sweep at tt.

The reference resistor (rppd, 4100 squares) has a table of its own, and so has the n-well, with its capacitance and its leakage to the substrate per um2 and per um of edge at 2.6 V reverse bias. A log that is cut short, that reports an error, or whose sweep does not hold the rows that it states and the deck asks for is refused, naming its corner. So is a sweep whose current fails to rise from one row to the next anywhere between the lowest current a figure reads (the bottom of the fit window, 0.5 nA where n at 1 nA is taken, or the lowest |Vgs| level above the current at Vgs = 0, whichever is lowest) and its end, and a fit that gives n below 1. These name the device and the row's Index in the log as well. Below that current the leakage floor may wobble and is not judged. Runs are spread over one worker per core, each in its own folder under build/char.

The loop device of the default sizing (64/2 um in two units, Vsd 1 V for the sweep) gives the figures below, from `bin/weakloop characterise` on 2026-12-20. The drain junction is taken at the follower's 0.15 V from char/follower_p32x2m2.tsv.

| corner | n fitted | n at 1 nA | n at 100 nA | end of weak inversion | drain junction at 0.15 V |
|---|---|---|---|---|---|
| tt | 1.574 | 1.559 | 1.566 | 760 nA | 0.003 pA |
| slow (ss, 85 C) | 1.608 | 1.652 | 1.615 | 831 nA | 1.35 pA |
| fast (ff, -40 C) | 1.538 | 1.495 | 1.528 | 610 nA | below 0.0001 pA |
| ff, 85 C, 3.3 V | 1.587 | 1.625 | 1.584 | 917 nA | 1.57 pA |

The end of weak inversion is the current where the local slope factor first exceeds the fitted n by 15 %, the same measure as the not_wi mark. At -40 C the slope factor changes enough between 0.1 pA and 1 nA that the fit departs by 10 % below 1 nA, so the sizing takes n at the current where a device runs.

The kit's ddnwpsub card gives an n-well leakage to the substrate of 10.0 fA per um2 and 56.1 fA per um of edge at 85 C and 2.6 V, the same at ss and ff, and 0.0041 fA and 0.021 fA at 27 C. These are in char/nwell.tsv, written by the same `bin/weakloop characterise` command and held by a hand check against the card in tests/tcl/characterise.test. The date of the run that wrote char/nwell.tsv is not recorded.

## Currents

The currents follow from these equations:

- Each integrator's Ib is 2 pi fc n Vt C, with n of the loop device at its own Ib and C the capacitor with the wiring across it. The thesis chapter's (3.38) (Current-Mode Filterbank Frontend, section 3.8), fc = 2 pi omega = 1/tau, is not used, because it would put fc off by 2 pi.
- Section 2's Q is 0.9, or half the request below Q = 1.8, and section 1's Q is solved so that the product of the two sections has the requested Q. For Q = 4, section 1's Q is 3.80.
- Section 1's input weight is one, so its gain at fc is its Q. The mirror between the sections scales by 1/(Q1 Q2) for unity gain at fc, and each section gets its own input DC bias.
- Every state keeps 20 % of its DC value at a 30 nA peak input, at the corner of the specification where the PTAT tree (Vt ln K / R) runs lowest. The lossy integrator's Ia carries the loop phase, so its DC gain is 1 / (1/Q + phi), and the input biases are raised to keep the lossless state where the margin needs it. phi follows the chosen geometry, which follows the largest loop current, so the sizing goes round until the three agree.
- The lossy integrator takes (1 + 1/Q + sum of phi) Ib. The sum counts the section's loop nodes from its node table, each at its own current (layout/wl_section.nodes.tsv, written by `make nodes` from the section's schematic with rules/loop_phase.py and layout/wl_section.loop.toml). Until the section is drawn the table holds the devices' gates alone, with no routing and no wells, so the Q current centres the loop phase of the schematic. Two rules of the table come from simulations of added capacitors on wl_channel (doc/channel.md): capacitance from a capacitor node to r, or to iin, adds to the integrating capacitor and moves fc rather than the phase, and a gate between two loop nodes counts once, at the node without a capacitor. At tt the sum is 0.070: the output device's and the lossless follower's gates on g1, ME1's gate on e1 and ME2's on e2 at 8 Ib.
- The supply is summed from the record's branches and the bias generator and scaled to each corner by Vt / R. A sizing over the budget is refused.

Class A and the budget are then held at every corner and crossing. A failure at a corner refuses the sizing, naming the state. A failure at a crossing refuses it too, unless the request lists that crossing with -list, and the record and signoff/pending then carry it. The default request lists slow_cold and fast_wcs, where the tree scale is 0.713 against the 0.871 that the biases are set at. There the states keep 2.6 nA (section 1) and 0.7 nA (section 2) against margins of 23.3 and 6.1 nA (record key `listed`). It also lists fast_hot_3v0 and fast_hot_bcs, where the rail leaves section 1's flipped followers 72 mV of Vsd at span_lo against a margin of 153 mV (Rail, below).

## Geometry

The geometry is chosen among the characterised candidates of char/devices.txt, the smallest that meets its conditions. The record writes the condition that bound each size beside it.

| size | condition | default request |
|---|---|---|
| loop devices | weak inversion (local n at most 1.15 times the fitted n) ends at least 1.2 times above the largest loop current at every corner and crossing, and the four loop devices of an integrator give at most 2 % of sigma(fc)/fc | 64/2 um, 2.38 times at fast (257 nA), 1.40 % |
| Ib sinks | at most 2 % of sigma(fc)/fc from the sink pair | 16/25 um NMOS, 0.98 % |
| Ia sources | with the sink, sigma(Q)/Q of section 1 within the stretch row's 10 %, or where no characterised pair reaches it, the pair with the least, said so | 20/20 um PMOS, 9.2 % |
| self-cascodes | the mirror device keeps at least 4 Vt of Vds, and with the cascode's own 4 Vt stays within 8 Vt + 100 mV at the hottest corner | 64/1 um both, 4.17 Vt (P) and 4.62 Vt (N) |
| capacitor | the smallest that meets the dynamic range (the plan's 35 dB estimate at 5 pF, scaled as the square root of C, against 30 dB) and the loop-phase budget within the plan's 10 pF, or where none meets the loop phase, the largest | 10 pF, bound by the loop phase, which is not met |
| follower cascode | 16 times the loop device's W/L at 0.5 um, which holds the follower's Vsd near n Vt ln 16 | 256/0.5 um |
| rail diode | the widest that leaves the hold devices' headroom at span_hi and the flipped followers' Vsd at span_lo at every corner (Rail, below) | 2/2 um |

## Rail

Each section's loop is referred to its internal rail r, one diode-connected PMOS below vdd, which carries the section's input bias, IDC and the IDC reference. The input biases and IDCs do not tune, so as Ib rises 14.4 times from the tap to span_hi each capacitor node rises by about n Vt ln 14.4 towards r, and each flipped follower's source e sits one more Vsg above it. The hold device MS must still carry 8 Ib + IDC under vdd there. At span_lo the followers MF need Vsd between e and their drain f, which sits one hold and one level-shift Vsg below vdd. A lower rail helps span_hi and costs span_lo.

The sizing works the node voltages out at both ends in both sections from the tabled |Vgs| of the rail diode, the loop device, the hold device hold_p1x10 and the level shift shift_p1x10, each at its own current. It takes the widest rail diode, which leaves r highest and its impedance lowest, whose e nodes keep 3 Vt + 30 mV under vdd at span_hi and whose followers keep 4 Vt + 30 mV of Vsd at span_lo at every corner of the specification (design choices hold_vt, follower_vt and margin_v). A crossing short of either margin fails like any other condition there. For the default request:

| rail diode | e nodes under vdd at span_hi, least | follower Vsd at span_lo, least |
|---|---|---|
| 20/1 um | -14 mV (section 2, slow) | 485 mV (section 1, slow) |
| 4/1 um | 34 mV (section 2, fast) | 385 mV (section 1, slow) |
| 2/1 um | 60 mV (section 2, fast) | 330 mV (section 1, slow) |
| 2/2 um, chosen | 111 mV (section 2, fast), 90 mV needed | 245 mV (section 1, slow), 153 mV needed |
| 1/2 um | 146 mV (section 2, fast) | 157 mV (section 1, slow) |
| 1/4 um | 209 mV (section 2, fast) | 22 mV (section 1, slow) |

These are the sizing's estimates for the committed record at the corners of the specification, from weakloop::geometry::choose_rail run on each candidate alone on 2026-12-21. The margin at span_hi is 3 Vt + 30 mV, 90 mV at fast and 123 mV at slow, and at span_lo 4 Vt + 30 mV, 153 mV at slow.

The 2/2 um diode leaves 72 mV of follower Vsd at span_lo at fast_hot_3v0 and fast_hot_bcs, where the hold and shift devices' thresholds fall with ff at 85 C, so the default request lists both. The estimates were held against wl_channel's schematic on the ac bench's tree: at slow with the 2/2 um rail the follower Vsd at span_lo is 0.245 V estimated and 0.255 V simulated, and section 2's headroom at 14.4 Ib is 0.178 V estimated and 0.194 V simulated. These runs were made on scratch copies of the netlist with the 2/2 um rail and the Q currents scaled by hand to about the record's, and are not committed; the headroom bench holds the block itself (doc/top.md).

## Mismatch

Mismatch comes from the kit's library (sg13g2_moshv_mismatch.lib), with 7 mV um and 0.5 % um for hv NMOS and 4.5 mV um and 0.4 % um for hv PMOS. A device's current sigma is sqrt((A_VT / n Vt)^2 + A_beta^2) / sqrt(W L).

- sigma(fc)/fc adds the loop devices, the Ib sinks and the reference and tuning pairs, which it takes at 100 um2 each and does not read from wl_bias. It comes to 2.96 % against the 5 % row, and a sizing over that row is refused. The estimate leaves out the span and tap chains and their sinks, which set Ib in wl_top; wl_top's schematic fails the row (signoff/pending).
- sigma(Q)/Q of section 1 is Q1 sqrt 2 times the error of a capacitor node's source against its sink, 9.2 %.

## Predictions

The predictions use each corner's characterisation, its capacitor and resistor, and the equations above. They are keyed by process, temperature, supply and passives, and benches/prediction.py reads them for the bench post scripts. From `bin/weakloop predict sizing/fc1k_q4_1u.tcl` on 2026-12-21:

| corner | fc (Hz) | Q | gain at fc (dB) | supply (uA) | wl_lpf1 -3 dB (Hz) |
|---|---|---|---|---|---|
| tt | 1000 | 4.00 | 0.00 | 0.697 | 941 |
| slow (ss, 85 C) | 776 | 3.94 | -0.19 | 0.748 | 684 |
| fast (ff, -40 C) | 1296 | 4.08 | 0.24 | 0.608 | 1392 |
| sf | 1005 | 4.01 | 0.03 | 0.697 | 945 |
| fs | 995 | 3.99 | -0.03 | 0.697 | 937 |

The table also gives Q with every Ib and Q current at 0.1, 3, 6, 12.2 and 14.4 times the record's (columns q_x0_1 to q_x14_4), for the q_span bench. Every loop node of the section carries a current that follows Ib, so the model's Q does not move across the span.

How the schematic departs from these is in doc/channel.md and doc/top.md.

## Misses

**Loop-phase budget.** The loop phase does not meet the plan's budget of 0.1. Q times the sum of phi at the bcs capacitor comes to 0.33 at the sized fc and at both ends of the span (record keys `phase_product`, `phase_low` and `phase_high`), even at 10 pF. g1 carries the output device's and the lossless follower's gates and e1 ME1's (layout/wl_section.nodes.tsv). It stands in signoff/pending (plan:budget:loop_phase).

**Channel area.** The channel that four first-order cells and four loops as drawn would make takes 117,000 um2 (record key `channel_area`), against the 30,000 um2 stretch row. This stands in signoff/pending too.
