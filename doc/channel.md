# Channel

The channel is two cascaded constant-Q bandpass sections with a current mirror between them. Each section follows the constant-Q section of the thesis chapter (Current-Mode Filterbank Frontend, section 3.8). It is built from PMOS first-order cells as wl_lpf1 draws them (doc/lpf1.md), with every loop device of the record's loop geometry (64/2 um for the default request) and its bulk at its own source.

We use the chapter's simplification of Figure 3.9. The lossless integrator's follower MB2 takes its gate from the lossy integrator's level-shifter node g1, so Ix never flows as a current. Both feedback terms are written in the lossless follower's current Iy = Iout Ib / Ix, and the lossless cell needs no level shifter and no matched source and sink of its own. Both integrators and their capacitors are referred to the section's rail r.

## Cells

| cell | contents |
|---|---|
| wl_section | one constant-Q bandpass section with its lossy and lossless integrators, both feedback terms, the Q current source, the Ib sink and its own input DC bias |
| wl_section_q4 | wl_section as section 1 (Q 3.80), with its currents coming in on its pins |
| wl_section_q1 | wl_section as section 2 (Q 0.90), with its currents coming in on its pins |
| wl_mirror | the 24:7 cascoded NMOS mirror between the sections, with end dummies |
| wl_channel | section 1, the mirror and section 2, whose output device drives iout |

All five are drawn as schematics only.

## Feedback terms

A negative term at an integrator's input must be injected into its capacitor node, so the injecting device's source has to sit above that node. Each term therefore has a flipped follower. MF carries a fixed current with its gate on the capacitor node, so its source node e follows that node one Vsg higher. MS, a PMOS from vdd, holds MF's current, and its gate follows MF's drain f one Vsg higher through a level shift (MLS). ME, with its source on e and its drain on the capacitor node, closes the four-transistor loop.

| term | devices | loop | injected current |
|---|---|---|---|
| -Ix into z1 | MF1 (Ib), ME1 (gate z2), MS1 | MF1, MC1 against ME1, MB2 | Ib^2 / Iy = Ix Ib / Iout |
| -IDC into z2 | MH (diode from r, IDC/8), MJ (Ib), MF2 (8 Ib), ME2 (gate hp), MS2 | MH, MF2, MB2 against MJ, ME2, MD | IDC Iy / Iout = IDC Ib / Ix |

## Devices

Section 1's devices and currents at tt are listed below, with section 2's in brackets where they differ. The currents are the biases of the sizing record sizing/fc1k_q4_1u.tcl, written by `bin/weakloop size fc=1k q=4 budget=1u -list slow_cold,fast_wcs,fast_hot_bcs,fast_hot_3v0`. Mrail's current is the sum of MA's, MD's and MH's.

| device | role | nets (source, gate, drain) | current |
|---|---|---|---|
| Mrail | internal rail, the record's rail diode (2/2 um) | vdd, r, r | 402 nA (142 nA) |
| MA | input diode | r, iin, iin | iin1 218.1 nA (iin2 + ratio idc1 = 93.8 nA) and signal |
| MB | lossy follower, behind the follower cascode | z1, iin, fd1 | Iin Ib / Iout |
| MC | level shifter | z1, g1, g1 | Ib 2.54 nA |
| MD | output device | r, g1, iout | idc1 163.6 nA (idc2 43.0 nA) and signal |
| MB2 | lossless follower, behind the follower cascode | z2, g1, fd2 | Iy = Iout Ib / Ix |
| MF1, ME1 | flipped follower of the -Ix term | e1, z1, f1 and e1, z2, z1 | Ib and Ib^2 / Iy |
| MH, MJ | IDC reference | r, h, h and hp, h, vss | idc1 / 8 = 20.5 nA (5.4 nA) and Ib |
| MF2, ME2 | flipped follower of the -IDC term | e2, z2, f2 and e2, hp, z2 | 8 Ib and IDC Iy / Iout |
| MQ, MQc | Q current into z1, the record's Ia source (20/20 um) under its self-cascode | vdd, iq, z1 | iq1 3.39 nA (iq2 5.54 nA) |
| MG, MGc | Ib sink at g1, the record's Ib sink (16/25 um) under its self-cascode | vss, ib, g1 | Ib |
| MI, MIc | input DC bias at iin, 16 times the ibias pin | vss, ibias, iin | iin1 (iin2) |
| MS1, MS2 | hold devices (regulators) of the flipped followers, 1/10 um (record hold, hold_p1x10), gate on the level shift | s1 or s2, fs1 or fs2, e1 or e2 | Ib + Ix', 8 Ib + I'DC |
| MLS1, MLS2 | level shifts, PMOS source followers from f to the hold device's gate, 1/10 um (record shift, shift_p1x10), bulk on vdd | fs1 or fs2, f1 or f2, vss | Ib |
| MPS1, MPS2 | the level shifts' Ib from pb, the record's Ia source under its cascode | vdd, pb, fs1 or fs2 | Ib |
| ML1, ML2 | limiters, 32 Ib each under a cascode | vdd, pb, s1 or s2 | off in operation |
| MSK, MSU, MSP | start-up aid of z2 | see Start-up and other states, below | off in operation |

Each follower sits behind the record's follower cascode (256/0.5 um) with its well on the follower's drain, lifted above vss by two diode-connected 1/10 um NMOS. Both cascodes take their gate from iin. For MB that is its own gate. MB2's gate is g1, but a cascode on g1 hangs its gate-to-drain overlap between g1 and the lift node, which swings with ln Iy, and on the schematic that coupling alone moved Q by a fifth (Loop phase, below). On iin, which carries the input bias, MB2's Vsd is the difference of MA's and the cascode's Vsg and the lossless state's swing, 0.15 to 0.18 V at the sized fc. Every source and sink is a self-cascode from the record's geometries. Both capacitors are wl_cap (10 pF) from the capacitor node to r. How the hold devices and their level shifts came to be is told in doc/top.md.

## Pins

| pin of wl_section | meaning |
|---|---|
| iin | input, the lossy integrator's input diode, where the section adds its own input DC bias |
| iout | the output device's drain |
| ib | Ib, sourced into the pin |
| iq | the Q current (1 + 1/Q + sum of phi) Ib, sunk from the pin |
| ibias | a sixteenth of the section's input DC bias, sourced into the pin |
| idc | an eighth of the section's IDC, sourced into the pin |
| vdd, vss | supplies |

wl_channel has iin, iout, vdd, vss and the four bias pins of each section, ib1 to idc2. The ac and class_a benches run wl_channel without wl_bias. They feed these pins from ideal sources that follow Vt ln K / R, with R a replica of the reference resistor at the corner, so that the currents follow the tree as the tool assumes.

## Results on the schematic

The ac bench prints the peak of |Iout/Iin|, Q from the half-power points and the gain at the peak. It compares fc with the tool's prediction for the run's corner and with the requested 1 kHz. These figures come from `signoff sim signoff/channel.toml ac --schematic` on 2026-12-21, with the 2/2 um rail diode, both follower cascodes on iin and the Q current centred on the section's own loop phase:

| corner | fc (Hz) | predicted | fc error | Q | predicted | Q error | gain (dB) |
|---|---|---|---|---|---|---|---|
| tt | 939.3 | 1000 | -6.1 % | 3.77 | 4.00 | -5.8 % | -0.3 |
| slow | 735.2 | 776.0 | -5.3 % | 3.65 | 3.94 | -7.2 % | -0.8 |
| fast | 1217.5 | 1295.9 | -6.1 % | 3.94 | 4.08 | -3.5 % | 0.4 |
| sf | 944.1 | 1004.7 | -6.0 % | 3.78 | 4.01 | -5.7 % | -0.2 |
| fs | 935.0 | 995.3 | -6.1 % | 3.76 | 3.99 | -5.8 % | -0.3 |

fc_error and q hold at every corner. Over 40 mismatch samples at tt, fc has a sigma of 1.27 % and Q of 5.3 %, and every sample lies within -8.4 % to -2.8 % of the predicted fc (rows fc_spread, q_spread and fc_band, same run). These runs feed wl_channel from ideal bias currents. wl_top with its own generator fails fc_spread and fc_band: the sinks of the span and tap chains move tune against the tap, and Ib follows (signoff/pending). Before this design Q was 2.90 to 3.18, 23 to 26 % under the prediction, with 1.8 to 3.4 dB of loss at the peak.

The class_a bench drives 1.2 times the 30 nA target peak at the channel's peak. It prints the least input, output and lossless state current of each section over the last 20 ms, with the lossless state taken as Ix = Iout Ib / Iy. The sizing counts the loop phase in the lossy integrator's DC gain, so Ix sits at Iin - (1/Q + phi) IDC. From `signoff sim signoff/channel.toml class_a --schematic` on 2026-12-21:

| corner | least state, section 1 (nA) | least state, section 2 (nA) |
|---|---|---|
| tt | 41.6 | 12.0 |
| slow | 56.1 | 16.4 |
| fast | 22.8 | 6.6 |
| sf | 41.0 | 11.8 |
| fs | 42.3 | 12.1 |

The states stay positive at every corner. They sit lower than with the earlier Q current, because the input biases follow the smaller loop phase that the lossy integrator now carries (iin1 218 nA against 244 nA).

## Loop phase

Every node inside a section's two-integrator loop adds a pole, and each pole's lag removes damping, which the Q current (1 + 1/Q + sum of phi) Ib gives back. The schematic was probed with a 200 fF capacitor added at one node at a time on the ac bench's tree at tt. These were exploration runs of 2026-12-21 on scratch copies of the netlist with a 1/2 um rail diode, and are not committed:

| capacitor | Q, from 3.06 | effective phi |
|---|---|---|
| none | 3.06 | 0.142 |
| g1 to r | 3.22 | 0.161 |
| g1 to vss | 3.40 | 0.181 |
| g1 to the lift node of MB2's cascode | 4.55 | |
| z1 to r | 3.09 | 0.146 |
| z2 to r | 3.02 | 0.136 |

The effective phi is the one that gives the measured Q with the record's Q current. A capacitor on g1 lags as the plan's phi = (Cp / C)(Ib / I) counts it, 0.020 for 200 fF, and twice that to vss, because r moves with the signal through the rail diode's impedance. A capacitor from a capacitor node to r adds to that node's C and barely moves Q. A capacitor from g1 to the lift node of the lossless follower's cascode moves Q by half, because that node swings with ln Iy, so the coupling feeds the lossless state back into the lossy integrator. MB2's cascode had its gate on g1 and its 44 fF of gate-to-drain overlap there. With it on iin, the effective phi of the schematic fell from 0.142 to 0.062, and halving or doubling that cascode on g1 had moved Q to 2.76 or 3.88.

The section's node table (layout/wl_section.loop.toml, written to layout/wl_section.nodes.tsv) counts what these runs show: caps to r and iin from a capacitor node add to C, and a gate between two loop nodes counts once, at the node without a capacitor. Its sum is 0.070 at tt, against the 0.062 that the schematic shows, so Q sits 4 to 7 % under the prediction at the sized fc. Gates of half the W/L on the followers and the feedback devices (MB, MC, MB2, ME1, MF1 and ME2 at 16/2 um, the loop products kept) moved Q by under 1 % and were not kept.

Q times the sum of phi at the bcs capacitor, the plan's budget of 0.1:

| | before | after |
|---|---|---|
| record (phase_product) | 1.09, with wl_lpf1's routing and wells | 0.33, the section's own devices |
| loop-phase check on the schematic, tt | 0.37 (0.092) | 0.28 (0.070) |
| simulation, effective phi at tt | 0.57 (0.142) | 0.25 (0.062) |

The budget is not met (plan:budget:loop_phase). What is left is the output device's and the lossless follower's gates on g1 and ME1's on e1, three loop devices of 128 um2.

## Q across the tuning span

The q_span bench runs wl_channel on the same tree with every Ib and Q current at 0.1, 1, 3, 6, 12.2 and 14.4 times the record's, and holds Q at each scale within 10 % of the tool's Q there (row q_span_model). The input biases and IDCs stay where they are, as on the tuning span. From `signoff sim signoff/channel.toml q_span --schematic` on 2026-12-21:

| corner | Q at 0.1, 1, 3, 6, 12.2, 14.4 times Ib | tool's Q | largest error |
|---|---|---|---|
| tt | 3.84, 3.77, 3.66, 3.52, 3.41, 3.38 | 4.00 | -15.5 % at 14.4 |
| slow | 3.54, 3.65, 3.59, 3.47, 3.36, 3.33 | 3.94 | -15.3 % at 14.4 |
| sf | 3.88, 3.78, 3.67, 3.53, 3.43, 3.40 | 4.01 | -15.2 % at 14.4 |
| fs | 3.83, 3.76, 3.65, 3.50, 3.39, 3.36 | 3.99 | -15.8 % at 14.4 |

Every loop node of the section's table carries a current that follows Ib, so the tool's Q does not move across the span, while the simulated Q falls by about 10 % from the tap to the top. The model holds within 10 % up to 3 times Ib and misses above 6 times. The fall is the term the model lacks. An ideal rail with a 100 kohm resistance in series cost 0.08 of Q at 12.2 times Ib and barely moved Q at the tap, and a narrower rail diode deepened the fall, so the rail's impedance under capacitance to fixed nets is one part of it (exploration runs, not committed). The row stands in signoff/pending. At the fast corner the tt nodesets do not hold. In the same signoff sim the pseudo-transients there took some 15 minutes, and the operating point at 12.2 times Ib stopped with too small a time step, which voids the run. CI therefore runs the row at the other four corners, and the fast corner has no figure yet.

## Crossings

The crossings come from `python3 benches/by_hand.py ac CROSSING` and `python3 benches/by_hand.py class_a CROSSING`, which run a bench's deck and post script on the schematic netlists with the crossing's models, in build/hand/. These are runs of 2026-12-21 with the 2/2 um rail:

| crossing | fc (Hz) | fc error | Q | Q error | gain (dB) | least states (nA) |
|---|---|---|---|---|---|---|
| slow_cold | 809.0 | -5.1 % | 3.78 | -2.2 % | -0.2 | 3.91, 1.04 |
| fast_hot_3v0 | 1101.0 | -6.6 % | 3.78 | -10.1 % | -0.4 | 86.8, 24.3 |
| slow_bcs | 1082.0 | -6.7 % | 3.73 | -10.1 % | -0.5 | 90.0, 25.0 |
| fast_wcs | 828.7 | -4.7 % | 3.88 | -0.3 % | 0.2 | 3.98, 1.06 |
| fast_hot_bcs | 1104.7 | -6.3 % | 3.85 | -8.2 % | -0.1 | 82.6, 23.5 |

At the two cold crossings with wcs passives the tree runs at 0.713 of tt, against the 0.871 that the biases are set at. The states therefore keep only the few nanoamps in the table, as the listed crossings in the record foresee (doc/tool.md). The q_span deck at slow_bcs and fast_wcs gives a largest error of 19.3 % and 10.9 %, both at 14.4 times Ib. At fast_hot_bcs Q at 0.1 times Ib falls to 1.98, as the flipped followers lose their Vsd there (doc/top.md), and at slow_cold and fast_hot_3v0 the deck found no operating point at one scale.

## Start-up and other states

A flipped follower can latch with its source node at vdd. A lossless state pushed far below r stops, since every current into its capacitor node then vanishes together. The limiters cap each hold device at 32 Ib. The start-up aid lifts z2 whenever the lossless follower carries less than about Ib / 8. MSK senses the follower's lift diodes and releases MSU, a 1/10 um NMOS from vdd to z2, which is held off in operation with its gate at vss.

The benches start Newton's method from a tt solution (benches/channel.nodeset) and fall back to a 300 ms pseudo-transient with a ramped supply.
