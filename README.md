# weakloop-sizer

weakloop-sizer is a Tcl sizing tool and the analog block that it sizes. A request names a centre frequency, a Q and a current budget, and the tool turns it into a current-mode log-domain bandpass channel on IHP SG13G2: sg13_hv_pmos and sg13_hv_nmos in weak inversion with cap_cmim integrators. The channel is two cascaded second-order bandpass sections and a bias generator. It is drawn in xschem and Magic, extracted, and signed off at every corner of the specification. Users are audio front-end teams with a few microwatts per channel.

The first central cells are built so far:

| cell | contents |
|---|---|
| wl_quad | the four loop devices of one translinear loop, sg13_hv_pmos of the size the sizing chooses (64/2 um for the default request) in two units each, in common centroid with a dummy ring and a guard ring; its pins are the loop's nets r, iin, z, g3, fd and iout, and each source column has one well |
| wl_cap | the integrating capacitor (10 pF for the default request), four cap_cmim units in common centroid |
| wl_lpf1 | the first-order log-domain cell, loop and capacitor referred to an internal rail below vdd, with self-cascoded bias sources and a cascode under the follower's drain |
| wl_bias | the bias generator: current reference with its start-up branch, tuning span, exponential tuning source and mirror tree (schematic only) |

The channel itself is drawn so far as schematics only, with no layout:

| cell | contents |
|---|---|
| wl_section | one constant-Q bandpass section: lossy and lossless integrators, both feedback terms, Q current source, Ib sink and its own input DC bias |
| wl_section_q4, wl_section_q1 | wl_section as section 1 (Q 3.80) and section 2 (Q 0.90); their currents come in on their pins |
| wl_mirror | the 24:7 cascoded NMOS mirror between the sections, with end dummies |
| wl_channel | section 1, the mirror and section 2, whose output device drives iout |

The cells read their sizes from the sizing record sizing/fc1k_q4_1u.tcl. The plan's other cells, benches, faults and views are listed in signoff/pending.

## First-order cell

wl_lpf1 is set for A = 1 and a 1 kHz corner, so it takes the record's Ib = 2 pi fc n Vt C = 2.54 nA and Ia = 2 Ib. The lpf1_ac bench drives the extracted cell with ideal bias currents and a 100 nA input bias. It compares the -3 dB frequency with the bare equation A Ib / (2 pi n Vt C), where n comes from a replica loop device swept in the same deck and C from a replica capacitor at the same corner, and with the tool's prediction, which also counts the drawn loop nodes.

The follower loop device (source z, gate iin) drains into a cascode (design review R13), a 0.5 um sg13_hv_pmos with 16 times the loop device's W/L (256/0.5 um in 32 fingers), its gate on iin and its well on its own source yf. Two diode-connected 1/10 um sg13_hv_nmos lift its drain clear of vss. The follower's Vsd is then the difference of two weak-inversion Vsg at one current, so yf follows z and no bias branch is added. The bench prints V(z) - V(yf), and two rows hold it between 4 Vt at the corner's temperature and 0.5 V.

These figures come from `make test` on 2026-12-20, over the five corners on the extracted netlists:

| row | limit | least | greatest |
|---|---|---|---|
| lpf1_gain | -1 to 1 dB | 0.222 dB (slow) | 0.395 dB (fast) |
| lpf1_f3db_error | -15 to 15 % | -8.50 % (fast) | -5.92 % (slow) |
| lpf1_f3db_prediction | -5 to 5 % | -1.40 % (fast) | 0.31 % (slow) |
| lpf1_headroom | at least 0 V | 0.357 V (slow) | 0.453 V (fast) |
| lpf1_follower_vsd | at most 0.5 V | 0.142 V (fast) | 0.160 V (slow) |
| lpf1_follower_saturation | at least 0 V | 0.036 V (slow) | 0.062 V (fast) |
| lpf1_leakage | at most 3 pA | 0.00006 pA (fast) | 18.9 pA (slow), not met |
| lpf1_loop_routing | at most 10 fF | 43.6 fF (z), not met | |

The -3 dB frequency sits 6 to 8.5% below the bare equation because each loop node's capacitance to nets that do not follow it adds to the cell's time constant, by Cp / C at a node carrying Ib. `make loop-phase` in the same run gives, at tt:

| node | extracted coupling | gates | wells | phi |
|---|---|---|---|---|
| z | 43.6 fF | 223 fF, the follower's gate to iin | 73 fF | 0.034 |
| g3 | 35.1 fF | 223 fF, the output device's gate to r | none | 0.026 |
| iin, at 100 nA | 78.8 fF | 670 fF | none | 0.002 |
| r, at 200 nA | 121 fF | 481 fF | 73 fF | 0.001 |

So the follower's gate and the output device's gate add about equally, together three quarters of the shift. z's wells (576 um2 and 187 um of edge) are missing from the extracted netlist, because Magic's IHP extraction carries no n-well capacitance, and the check adds them from char/nwell.tsv. The tool's prediction counts these nodes and lands within 1.4% of the extracted cell at every corner. The check's count was held once against a simulation: 100 fF added from g3 to r in the schematic moves the -3 dB frequency down by the fraction that the check counts for it (tests/python/test_loop_phase_sim.py).

The extracted coupling on z and g3 is over the 10 fF that the loop nodes are held to. Of z's 43.6 fF, 19.9 fF is the follower's own gate over its well, which the kit's extraction rules count as poly to well on top of the device model's gate capacitance, 14.8 fF the capacitor's top plate to the substrate and 4.4 fF the Ia output cascode's own strips. Of g3's 35.1 fF, 20.7 fF is the output device's gate over its well and 4.4 fF the Ib output cascode's strips. The wiring itself is 4.5 fF on z and 9.9 fF on g3, 9.1 fF of the latter inside wl_quad.

The leakage into z at 85 C is six times the plan's 3 pA. The wells on z leak 16.2 pA to the substrate at ss and ff alike (the kit's ddnwpsub card has no process corner), and the drain junctions of the follower and the level shifter add 1.35 pA each at 0.15 V.

Over 40 mismatch samples at tt on the extracted cell (`signoff sim signoff/channel.toml lpf1_ac --corner tt --samples 40` on 2026-12-20) the -3 dB frequency runs from 887 to 1001 Hz with a sigma of 21.9 Hz, 2.3% of its mean, against the 2.1% that the sizing predicts from the kit's mismatch figures (lpf1_sigma_f3db in the record). The first cell's 2/8 um mirrors gave 8.5% (design review R17).

The cell is 102.5 x 238.8 um. The bias devices stand in two rings below the loop, the Ia pair on the left and the Ib pair on the right, each a diode column and an output column with the cascode above the mirror. A tap between the two mirrors of each pair keeps the 20/20 Ia sources within the latch-up rule's 20 um of a tie and gives both mirrors of a pair the same surroundings. The rail diode lies over the Ia cascodes and the lifts over the Ib cascodes. The follower cascode stands turned in its own ringed well west of the loop, and yf runs over the loop to its fd riser. The loop stands with its g3 riser straight over the Ib output column.

## Loop-phase check

rules/loop_phase.py is the project's own check of the loop nodes. It reads an extracted netlist, the n-wells of each net from the drawn layout (through KLayout's connectivity on build/gds), and the characterised gate and n-well capacitance at the run's corner. For every loop node it prints the capacitance to nets that do not follow it, split into extracted coupling, gates and wells, the node's current, phi = (Cp / C)(Ib / I) and the sum, and for a capacitor node the leakage of its wells and of the drain junctions on them. Which nets follow which is stated beside each cell (layout/wl_lpf1.loop.toml). It runs inside the signoff run as the bench lpf1_loop, with the rows lpf1_loop_routing and lpf1_leakage, and `make loop-phase` prints its table after the run. It also writes the node table layout/wl_lpf1.nodes.tsv that the sizing reads, and `make test` fails when the committed table is stale.

## Channel

Each section follows the constant-Q section of the thesis chapter (Current-Mode Filterbank Frontend, section 3.8), built from PMOS first-order cells as wl_lpf1 draws them, with every loop device of the record's loop geometry (64/2 um for the default request) and its bulk at its own source. We use the chapter's simplification of Figure 3.9. The lossless integrator's follower MB2 takes its gate from the lossy integrator's level-shifter node g1, so Ix never flows as a current. Both feedback terms are written in the lossless follower's current Iy = Iout Ib / Ix, and the lossless cell needs no level shifter and no matched source and sink of its own. Both integrators and their capacitors are referred to the section's rail r.

A negative term at an integrator's input must be injected into its capacitor node, so the injecting device's source has to sit above that node. Each term therefore has a flipped follower: MF carries a fixed current with its gate on the capacitor node, so its source node e follows that node one Vsg higher, and MS, a PMOS from vdd whose gate follows MF's drain f one Vsg higher through a level shift (MLS), holds MF's current. ME, with its source on e and its drain on the capacitor node, closes the four-transistor loop.

| term | devices | loop | injected current |
|---|---|---|---|
| -Ix into z1 | MF1 (Ib), ME1 (gate z2), MS1 | MF1, MC1 against ME1, MB2 | Ib^2 / Iy = Ix Ib / Iout |
| -IDC into z2 | MH (diode from r, IDC/8), MJ (Ib), MF2 (8 Ib), ME2 (gate hp), MS2 | MH, MF2, MB2 against MJ, ME2, MD | IDC Iy / Iout = IDC Ib / Ix |

Section 1's devices and currents at tt with the record's biases (section 2's in brackets where they differ):

| device | role | nets (source, gate, drain) | current |
|---|---|---|---|
| Mrail | internal rail, rail geometry 20/1 | vdd, r, r | 390 nA (140 nA) |
| MA | input diode | r, iin, iin | iin1 244.5 nA (iin2 + ratio idc1 = 100.8 nA) and signal |
| MB | lossy follower, behind the follower cascode | z1, iin, fd1 | Iin Ib / Iout |
| MC | level shifter | z1, g1, g1 | Ib 2.54 nA |
| MD | output device | r, g1, iout | idc1 163.6 nA (idc2 43.0 nA) and signal |
| MB2 | lossless follower, behind the follower cascode | z2, g1, fd2 | Iy = Iout Ib / Ix |
| MF1, ME1 | flipped follower of the -Ix term | e1, z1, f1 and e1, z2, z1 | Ib and Ib^2 / Iy |
| MH, MJ | IDC reference | r, h, h and hp, h, vss | idc1 / 8 = 20.5 nA (5.4 nA) and Ib |
| MF2, ME2 | flipped follower of the -IDC term | e2, z2, f2 and e2, hp, z2 | 8 Ib and IDC Iy / Iout |
| MQ, MQc | Q current into z1, the record's Ia source (20/20 um) under its self-cascode | vdd, iq, z1 | iq1 3.80 nA (iq2 5.95 nA) |
| MG, MGc | Ib sink at g1, the record's Ib sink (16/25 um) under its self-cascode | vss, ib, g1 | Ib |
| MI, MIc | input DC bias at iin, 16 times the ibias pin | vss, ibias, iin | iin1 (iin2) |
| MS1, MS2 | regulators of the flipped followers, 1/10 um (record hold), gate on the level shift | s1 or s2, fs1 or fs2, e1 or e2 | Ib + Ix', 8 Ib + I'DC |
| MLS1, MLS2 | level shifts: PMOS source followers from f to the hold device's gate, 1/10 um (record shift), bulk on vdd | fs1 or fs2, f1 or f2, vss | Ib |
| MPS1, MPS2 | the level shifts' Ib from pb, the record's Ia source under its cascode | vdd, pb, fs1 or fs2 | Ib |
| ML1, ML2 | limiters, 32 Ib each under a cascode | vdd, pb, s1 or s2 | off in operation |
| MSK, MSU, MSP | start-up aid of z2 | see below | off in operation |

Each follower sits behind the record's follower cascode (256/0.5 um) with its gate on the follower's gate and its well on the follower's drain, lifted above vss by two diode-connected 1/10 um NMOS. Every source and sink is a self-cascode from the record's geometries. Both capacitors are wl_cap (10 pF) from the capacitor node to r.

| pin of wl_section | meaning |
|---|---|
| iin | input, the lossy integrator's input diode; the section adds its own input DC bias here |
| iout | the output device's drain |
| ib | Ib, sourced into the pin |
| iq | the Q current (1 + 1/Q + sum of phi) Ib, sunk from the pin |
| ibias | a sixteenth of the section's input DC bias, sourced into the pin |
| idc | an eighth of the section's IDC, sourced into the pin |
| vdd, vss | supplies |

wl_channel has iin, iout, vdd, vss and the four bias pins of each section, ib1 to idc2. Until wl_bias exists, the benches feed these pins from ideal sources that follow Vt ln K / R, with R a replica of the reference resistor at the corner, so that the currents follow the tree as the tool assumes.

A flipped follower can latch with its source node at vdd, and a lossless state pushed far below r stops, since every current into its capacitor node then vanishes together. The limiters cap each regulator at 32 Ib, and the start-up aid lifts z2 whenever the lossless follower carries less than about Ib / 8: MSK senses the follower's lift diodes and releases MSU, a 1/10 NMOS from vdd to z2, which is held off in operation with its gate at vss. The benches start Newton's method from a tt solution (benches/channel.nodeset) and fall back to a 300 ms pseudo-transient with a ramped supply.

### Results on the schematic

The ac bench prints the peak of |Iout/Iin|, Q from the half-power points and the gain at the peak, and compares fc with the tool's prediction for the run's corner and with the requested 1 kHz. From `signoff sim signoff/channel.toml ac --schematic` on 2026-12-21, with the 1/10 um hold devices and their level shifts (Top block):

| corner | fc (Hz) | predicted | fc error | Q | predicted | Q error | gain (dB) |
|---|---|---|---|---|---|---|---|
| tt | 936.6 | 1000 | -6.3 % | 3.00 | 4.00 | -25 % | -2.8 |
| slow | 733.9 | 776.0 | -5.4 % | 2.90 | 3.78 | -23 % | -3.4 |
| fast | 1212.6 | 1295.9 | -6.4 % | 3.18 | 4.29 | -26 % | -1.8 |
| sf | 941.0 | 1004.7 | -6.3 % | 3.03 | 4.03 | -25 % | -2.7 |
| fs | 932.7 | 995.3 | -6.3 % | 2.99 | 3.97 | -25 % | -2.8 |

fc_error holds at every corner. q misses at slow (2.90) and fs (2.99) against 3. With the first 0.5/80 um hold devices it was 3.00 to 3.37 (make test on 2026-12-20). The tool misses its own targets against the schematic, fc within 5% and Q within 10%, at every corner. Two terms are missing from the prediction:

- The level-shifter node g1 carries the gates of the output device, the lossless follower and its cascode, which the level shifter charges from z1, and z2 carries ME1's and MB2's gates. They add to the two integrators' C and lower fc. The first-order cell's prediction counts its own nodes this way, and the channel's counts only the capacitor's wiring.
- iq1 and iq2 add the loop phase of the drawn wl_lpf1, with the routing and the n-wells that the extraction and the check find. The schematic carries neither, so both sections are damped more than the prediction assumes, and Q sits about a fifth low. On the layout this term is what centres Q.

The class_a bench drives 1.2 times the 30 nA target peak at the channel's peak and prints the least input, output and lossless state current of each section over the last 20 ms, with the lossless state taken as Ix = Iout Ib / Iy. The sizing counts the loop phase in the lossy integrator's DC gain, so Ix sits at Iin - (1/Q + phi) IDC. The least states are 66.4 and 19.3 nA (tt), 81.0 and 23.8 nA (slow), 40.5 and 11.8 nA (fast), 65.2 and 19.0 nA (sf) and 67.4 and 19.5 nA (fs), from `signoff sim signoff/channel.toml class_a --schematic` on the same day. They stay positive with margin at every corner.

The crossings come from `python3 benches/by_hand.py ac CROSSING` and `python3 benches/by_hand.py class_a CROSSING`, which run a bench's deck and post script on the schematic netlists with the crossing's models, in build/hand/:

| crossing | fc (Hz) | predicted | fc error | Q | predicted | Q error | gain (dB) | least states (nA) |
|---|---|---|---|---|---|---|---|---|
| slow_cold | 807.7 | 852.7 | -5.3 % | 2.93 | 3.59 | -18 % | -3.0 | 1.97, 0.58 |
| fast_hot_3v0 | 1096 | 1179 | -7.0 % | 3.16 | 4.68 | -32 % | -2.2 | 106.2, 29.6 |
| slow_bcs | 1079 | 1159 | -7.0 % | 3.05 | 4.50 | -32 % | -2.7 | 113.8, 31.6 |
| fast_wcs | 826.6 | 869.2 | -4.9 % | 3.03 | 3.66 | -17 % | -2.5 | 3.61, 0.53 |
| fast_hot_bcs | 1100 | 1179 | -6.7 % | 3.25 | 4.68 | -31 % | -1.8 | 99.1, 28.1 |

These are runs of 2026-12-21 with the 1/10 um hold devices and their level shifts. Without the level shifts Q was 2.2 at the two fast hot crossings.

At the two cold crossings with wcs passives the tree runs at 0.713 of tt against the 0.871 the biases are set at, so the states keep 0.5 to 3.6 nA, as the listed crossings in the record foresee. At the hot crossings the prediction raises Q with the loop phase of the bcs capacitor, which the schematic does not carry.

## Characterisation

`bin/weakloop characterise` sweeps the gate of every geometry in char/devices.txt in ngspice at the five corners of the specification and the five crossings in char/crossings.toml, and writes one table for each geometry in char/. Each device is wired as the channel wires it, with the loop PMOS bulk at its source and mirror devices' bulk on their rail. A row gives I0 and n of I = I0 exp(Vgs/(n Vt)) fitted over two decades from 100 times the current at Vgs = 0, n at 1 nA and at 100 nA, the currents where the fit departs by 10%, the current at Vgs = 0, the junction leakage into the drain at the operating Vds, and the gate capacitance at 1 nA. Where the local slope factor at 1 nA or 100 nA exceeds the fitted n by more than 15%, about an inversion coefficient of 0.17 in the EKV model, the cell reads not_wi instead of a number, so a reader that needs it stops and names it. In the committed tables this marks n at 100 nA of the mirror, cascode PMOS, budget and Q-path geometries at every corner. The reference resistor (rppd, 4100 squares) has a table of its own, and so has the n-well, with its capacitance and its leakage to the substrate per um2 and per um of edge at 2.6 V reverse bias. A log that is cut short, that reports an error, or whose sweep does not hold the rows that it states and the deck asks for is refused, naming its corner. So is a sweep whose current fails to rise from one row to the next anywhere between the lowest current a figure reads (the bottom of the fit window, or 0.5 nA where n at 1 nA is taken, whichever is lower) and its end, and a fit that gives n below 1; these name the device and the row's Index in the log as well. Below that current the leakage floor may wobble and is not judged. Runs are spread over one worker per core, each in its own folder under build/char.

The loop device of the default sizing (64/2 um in two units, Vsd 1 V for the sweep) gives, from `bin/weakloop characterise` on 2026-12-20, with its drain junction at the follower's 0.15 V from char/follower_p32x2m2.tsv:

| corner | n fitted | n at 1 nA | n at 100 nA | end of weak inversion | drain junction at 0.15 V |
|---|---|---|---|---|---|
| tt | 1.574 | 1.559 | 1.566 | 760 nA | 0.003 pA |
| slow (ss, 85 C) | 1.608 | 1.652 | 1.615 | 831 nA | 1.35 pA |
| fast (ff, -40 C) | 1.538 | 1.495 | 1.528 | 610 nA | below 0.0001 pA |
| ff, 85 C, 3.3 V | 1.587 | 1.625 | 1.584 | 917 nA | 1.57 pA |

The end of weak inversion is the current where the local slope factor first exceeds the fitted n by 15%, the same measure as the not_wi mark. At -40 C the slope factor changes enough between 0.1 pA and 1 nA that the fit departs by 10% below 1 nA, so the sizing takes n at the current where a device runs.

The kit's ddnwpsub card gives the n-well leakage to the substrate 10.0 fA per um2 and 56.1 fA per um of edge at 85 C and 2.6 V, the same at ss and ff, and 0.0041 fA and 0.021 fA at 27 C (char/nwell.tsv, held by a hand check against the card in tests/tcl/characterise.test).

## Sizing and predictions

`bin/weakloop size fc=1k q=4 budget=1u -list slow_cold,fast_wcs` writes the sizing record sizing/fc1k_q4_1u.tcl, and `bin/weakloop predict sizing/fc1k_q4_1u.tcl` writes the channel's figures at every corner and crossing beside it, in sizing/fc1k_q4_1u.predict.tsv. Both commands are also procs of the weakloop package in xschem and Magic. The record is Tcl that the schematics, the layout generators and the benches read through the array ::wl, so a size is written in one place only. Its inputs come first: the request, the design choices, the figures taken from the characterisation, the chosen geometry and the drawn cells' node table and areas. The values derived from them follow, and loading a record derives them again and refuses one that departs by more than one part in a million, naming the key, both values and the file.

The currents follow from the equations:

- Each integrator's Ib is 2 pi fc n Vt C, with n of the loop device at its own Ib and C the capacitor with the wiring across it. The thesis chapter's (3.38) (Current-Mode Filterbank Frontend, section 3.8), fc = 2 pi omega = 1/tau, is not used, because it would put fc off by 2 pi.
- Section 2's Q is 0.9, or half the request below Q = 1.8, and section 1's Q is solved so that the product of the two sections has the requested Q. For Q = 4, section 1's Q is 3.80.
- Section 1's input weight is one, so its gain at fc is its Q. The mirror between the sections scales by 1/(Q1 Q2) for unity gain at fc, and each section gets its own input DC bias.
- Every state keeps 20% of its DC value at a 30 nA peak input, at the corner of the specification where the PTAT tree (Vt ln K / R) runs lowest. The lossy integrator's Ia carries the loop phase, so its DC gain is 1 / (1/Q + phi) and the input biases are raised to keep the lossless state where the margin needs it; phi follows the chosen geometry, which follows the largest loop current, so the sizing goes round until the three agree. Class A and the budget are then held at every corner and crossing. A failure at a corner refuses the sizing, naming the state; at a crossing it refuses too, unless the request lists that crossing with -list, and the record and signoff/pending then carry it. The default request lists slow_cold and fast_wcs, where the tree scale is 0.713 against the 0.871 the biases are set at, and the states keep 2.6 and 0.7 nA of their margins.
- The lossy integrator takes (1 + 1/Q + sum of phi) Ib. The sum counts each integrator's nodes from the drawn first-order cell's node table, each at its own current, and two inner feedback nodes a section, taken until they are drawn as two loop gates, one loop device's wells and 10 fF of routing.
- The supply is summed from the record's branches and the bias generator and scaled to each corner by Vt / R. A sizing over the budget is refused.

The geometry is chosen among the characterised candidates of char/devices.txt, the smallest that meets its conditions. The record writes the condition that bound each size beside it.

| size | condition | default request |
|---|---|---|
| loop devices | weak inversion (local n at most 1.15 times the fitted n) ends at least 1.2 times above the largest loop current at every corner and crossing, and the four loop devices of an integrator give at most 2% of sigma(fc)/fc | 64/2 um: 2.38 times at fast (257 nA), 1.40% |
| Ib sinks | at most 2% of sigma(fc)/fc from the sink pair | 16/25 um NMOS, 0.98% |
| Ia sources | with the sink, sigma(Q)/Q of section 1 within the stretch row's 10%; where no characterised pair reaches it, the pair with the least, said so | 20/20 um PMOS, 9.2% |
| self-cascodes | the mirror device keeps at least 4 Vt of Vds, and with the cascode's own 4 Vt stays within 8 Vt + 100 mV at the hottest corner | 64/1 um both, 4.17 Vt (P) and 4.62 Vt (N) |
| capacitor | the smallest that meets the dynamic range (the plan's 35 dB estimate at 5 pF, as the square root of C, against 30 dB) and the loop-phase budget within the plan's 10 pF; where none meets the loop phase, the largest | 10 pF, the loop phase binds unmet |
| follower cascode | 16 times the loop device's W/L at 0.5 um, which holds the follower's Vsd near n Vt ln 16 | 256/0.5 um |

Mismatch comes from the kit's library (sg13g2_moshv_mismatch.lib: 7 mV um and 0.5% um for hv NMOS, 4.5 mV um and 0.4% um for hv PMOS), as a current sigma of sqrt((A_VT / n Vt)^2 + A_beta^2) / sqrt(W L) a device. sigma(fc)/fc adds the loop devices, the Ib sinks and the reference and tuning pairs, which are taken at 100 um2 until wl_bias is drawn; it comes to 2.96% against the 5% row, and a sizing over that row is refused. sigma(Q)/Q of section 1 is Q1 sqrt 2 times the error of a capacitor node's source against its sink, 9.2%.

From `bin/weakloop predict sizing/fc1k_q4_1u.tcl` on 2026-12-20:

| corner | fc (Hz) | Q | gain at fc (dB) | supply (uA) | wl_lpf1 -3 dB (Hz) |
|---|---|---|---|---|---|
| tt | 1000 | 4.00 | 0.00 | 0.731 | 941 |
| slow (ss, 85 C) | 776 | 3.78 | -0.66 | 0.784 | 684 |
| fast (ff, -40 C) | 1296 | 4.29 | 0.81 | 0.638 | 1392 |
| sf | 1005 | 4.03 | 0.08 | 0.731 | 945 |
| fs | 995 | 3.97 | -0.08 | 0.731 | 937 |

The loop phase does not meet the plan's budget. Q times the sum of phi at the bcs capacitor comes to 1.09 at the sized fc, 1.03 at span_lo and 1.90 at span_hi against 0.1 even at 10 pF, because each integrator's z and g3 carry a loop device's gate (223 fF) to a net that does not follow them, and z its wells. The Q current centres the design at tt, but Q then moves with the capacitor corner, as the fast corner shows. This stands in signoff/pending, and so does the channel area that four first-order cells and four loops as drawn would take, 117,000 um2 against the 30,000 um2 stretch row.

## Bias generator

wl_bias makes every bias current of the channel from one weak-inversion beta multiplier. Its NMOS pair has the bulks on vss, so the reference runs at Vt ln(8) / R with R the record's 0.5/2050 um rppd. A span of stacked bulk-at-source PMOS diodes gives two pins, span_lo and span_hi, whose difference is n Vt ln(144). The user's tuning input taps that span. A pair of bulk-at-source PMOS devices multiplies the master current by exp((V(tune) - V(tap)) / (n Vt)), where the tap is a third diode chain at 2 x 5 units, and the tuned master feeds the Q-path banks. The cell is drawn on its schematic only, and its sizes come from the record (`tree_units`, `master_div`, `tail_div`, `span_div`, `span_upper`, `span_lower`, `tap_upper`, `tap_lower`, `divider_min` and the values derived from them).

| block | devices | current at tt |
|---|---|---|
| reference | NMOS diode 8 x 6/2 um and 64 x 6/2 um with a cascode, rppd 0.5/2050 um, PMOS self-cascode mirror 4 x (8/4 + 8/2) um a side | 2 x 52.4 nA |
| cascode biases | two stacked NMOS diodes 2/8 um fed from the PMOS gate; two stacked PMOS diodes 4/4 um fed from the NMOS gate | 4.3 and 5.7 nA |
| start-up | 16 PMOS 0.5/50 um in four diode levels, a 6/2 um NMOS that holds the start node low once the reference runs, two 2/2 um NMOS that pull the gates and the NMOS cascode bias | 1.8 nA |
| span | three chains of two stacked bulk-at-source PMOS diodes, unit 28/3.5 um: 1 and 1 (span_lo), 12 and 12 (span_hi), 2 and 5 (the sized fc's tap), each sunk by a cascoded copy of the reference | 3 x 13 nA |
| tuning source | PMOS pair 24/6 um in one well on the tail node, tail i_ref / 2 from the reference's mirror, a 4/4 um NMOS shunt on the tail driven by the tune-side drain, im = i_ref / 32 sunk from that drain by 2 x 6/2 um units eight in series, 0.6 pF cap_cmim on the drain | 26 nA |
| tuned banks | NMOS 22/25 um unit (record qpath_n) for the master diode, the flip to the PMOS bank and the iq1 and iq2 outputs, each scaled in width; PMOS 20/20 um (record qpath_p) for the two Ib outputs; 4 um cascodes on every output | Ib = 2.54 nA an output |
| untuned outputs | PMOS copies of the reference's self-cascoded mirror (8/4 um under 8/2 um), scaled in width: a sixteenth of each section's input DC bias and an eighth of its IDC | ibias1 15.3, idc1 20.5, ibias2 3.3, idc2 5.4 nA |

wl_bias has one output pin for each bias of each section. ib1 and ib2 are sourced by the PMOS bank into the section's NMOS diode, which copies Ib to the section's four sinks. iq1 and iq2 are drawn from the section's PMOS diode. ibias1, ibias2, idc1 and idc2 are sourced at a sixteenth of the input DC bias and an eighth of IDC into the section's NMOS diodes, which copy them up 16 and 8 times (record `ibias_div`, `idc_div`), so no current over 21 nA crosses from the generator to the channel. Ib and the Q currents follow the tuning input; the input DC biases and IDCs follow the reference only.

The sized fc sits at ln(10) / ln(144) = 0.463 of the span, so Ib runs from a tenth to 14.4 times the sized Ib. That covers 780 Hz to 8 kHz at the slow corner and 1300 Hz to 200 Hz at the fast one. A PMOS diode and its chain are a few megohms, so the divider loads the span. **The divider across span_lo and span_hi must be at least 200 Mohm.** It then draws about 1 nA, a thirteenth of the current that each end's chain carries, the span shrinks by 5% and the tap of the sized fc moves by 0.6 mV (Ib 1.4% high). The span is sized with that divider connected, and every bench that uses tune connects it. At 100 Mohm the span shrinks by 10% and fast_hot_bcs loses its margin at span_lo. Dividers up to 2 Gohm were simulated, and above some 10 Gohm the gate leakage of the tune side moves the tap.

ngspice does not find this operating point by Newton iteration with gmin and source stepping at every corner, so the benches take each operating point as the end of an 80 ms transient from all nodes at zero (`optran 0 0 0 20u 80m 0`). The 20 us step holds at every corner and crossing where 50 us and 100 us each failed somewhere. The span_lo point needs most of the 80 ms, because its tuned nodes charge the Q-path gates at a tenth of Ib.

From `make test` on 2026-12-21, on the schematic (bench bias; the end frequencies scale the corner's predicted fc by the master current, and the generator's current includes its six outputs):

| corner | reference (nA) | span_lo, tap, span_hi (V) | Ib at span_lo, span_hi (x at the tap) | fc at the ends (Hz) | start-up branch (nA) | generator at the tap (nA) |
|---|---|---|---|---|---|---|
| tt | 52.4 (+1.4%) | 2.294, 2.380, 2.480 | 0.115, 12.14 | 120, 12670 | 1.77 | 235 |
| slow | 56.2 (+1.4%) | 2.417, 2.522, 2.647 | 0.123, 11.94 | 101, 9796 | 1.75 | 252 |
| fast | 45.7 (+1.5%) | 2.175, 2.240, 2.316 | 0.112, 12.26 | 151, 16421 | 1.91 | 206 |
| sf | 52.4 (+1.4%) | 2.342, 2.428, 2.528 | 0.115, 12.15 | 121, 12726 | 2.22 | 235 |
| fs | 52.4 (+1.4%) | 2.245, 2.331, 2.433 | 0.115, 12.12 | 120, 12614 | 1.39 | 235 |

The start-up of the whole block is on the startup bench of wl_top (Top block, below).

At the crossings, run once with `python3 benches/by_hand.py bias CROSSING` on 2026-12-21, fc at the ends comes to 101 and 10500 Hz (slow_cold), 158 and 15180 Hz (fast_hot_3v0), 145 and 14900 Hz (slow_bcs), 104 and 10840 Hz (fast_wcs) and 172 and 15090 Hz (fast_hot_bcs). The start-up branch draws 0.48 nA (slow_cold) to 3.6 nA (fast_hot_bcs), and the generator 167 nA (slow_cold) to 310 nA (fast_hot_bcs) with its outputs. At fast_hot_bcs the low end keeps 14% of margin, because junction leakage into the tuned master at 85 C lifts Ib at span_lo.


## Top block

wl_top is wl_bias and wl_channel with the pins of the plan's ports table, iin, iout, span_lo, span_hi, tune, vdd and vss (xschem/wl_top.sch and .sym). It is the block that is signed off, drawn on its schematic only until the layouts exist. Three benches run it at the five corners of the specification, each with the user's divider of 200 Mohm across span_lo and span_hi, the tap on the divider and no ideal source on the span's ends:

| bench | deck | prints | rows |
|---|---|---|---|
| supply | benches/supply.sp | the supply current at span_lo, at the sized fc's tap and at span_hi, and any current that the block draws from the output's load | supply (at the tap), supply_span_hi (the largest of the three, issue 6 case 1), supply_prediction |
| tune | benches/tune.sp | fc, Q and the peak gain at span_lo and at span_hi | tune_low, tune_high, tune_q_low, tune_q_high, tune_low_prediction, tune_high_prediction |
| startup | benches/startup.sp | the time until Ib and the supply current stay within 10% of the operating point, from a 1 ms supply ramp and from a reference held at zero current | startup, startup_zero |

Each operating point starts Newton's method from the tt solution at its tap (benches/top.nodeset, written by `python3 benches/nodeset.py top`) and falls back to a 250 ms pseudo-transient with a ramped supply. The supply and tune decks add a 10 fF shunt on each node (`cshunt=1e-14`), without which ngspice stops in the reference's turn-on at the fast corner or at the -40 C crossings (0.1 and 1 fF each failed at one of them); on a loop node it is 0.1% of the capacitor and some 4% of the node's own parasitic capacitance. The startup deck needs 30 fF at fast and fs. The post scripts (benches/supply_post.py, tune_post.py, startup_post.py) refuse a log that lacks a value, holds one that is not a number, or ends before the block settles.

From `signoff sim signoff/channel.toml BENCH --schematic` for each bench on 2026-12-21, with the hold devices' level shifts:

| corner | supply at span_lo, tap, span_hi (uA) | fc at span_lo, span_hi (Hz) | Q at span_lo, span_hi | peak gain at span_lo, span_hi (dB) | settle, ramp and zero (ms) | against the tool: supply, fc at span_lo, fc at span_hi (%) |
|---|---|---|---|---|---|---|
| tt | 0.856, 0.955, 2.199 | 112, 10622 | 2.99, 2.16 | -2.9, -8.1 | 14.9, 12.8 | +30.6, +11.6, -26.2 |
| slow | 0.941, 1.026, 2.344 | 93, 8551 | 3.07, 2.28 | -2.6, -7.5 | 12.6, 10.2 | +30.8, +19.9, -23.5 |
| fast | 0.757, 0.840, 1.934 | 141, 13194 | 3.16, 1.89 | -1.9, -9.9 | 19.5, 15.0 | +31.7, +8.5, -29.3 |
| sf | 0.865, 0.957, 2.201 | 112, 10681 | 3.05, 2.18 | -2.6, -7.9 | 14.8, 11.8 | +30.8, +11.7, -26.2 |
| fs | 0.854, 0.954, 2.197 | 111, 10554 | 2.96, 2.13 | -3.0, -8.3 | 14.9, 13.3 | +30.4, +11.8, -26.4 |

The tuning range holds at every corner, and Q at span_lo is 2.96 to 3.16. The block starts within 20 ms at every corner, at fast with 0.5 ms to spare. How long it takes depends on the integration: before the level shifts, with 0.1 fF node shunts instead of 10 fF, the same run at tt rested 10% under its operating point from 12 to 25 ms and settled at 25.8 ms (plan:check:operating_point). On its way up the supply peaks at 39 uA (sf) to 243 uA (fast), over 10 uA for up to 6 ms, while the gate of the limiters, some 15,000 um2 for each of the four, charges from Ib and each hold device carries all it can (signoff/pending, plan:size:limiters). These do not hold:

- supply: 1.026 uA at slow against 1.0 uA at the sized fc's tap. The bias generator's own current is about 185 nA against the plan's 100 to 150 nA (plan:budget:bias_generator).
- supply at span_hi: 1.93 to 2.34 uA. Every Ib and Q copy runs 14.4 times the sized Ib there, and each section's second flipped follower alone carries 8 Ib.
- Q at span_lo at fs (2.96) and Q at span_hi at every corner, 1.89 to 2.28 with 7.5 to 9.9 dB of loss. The sizing's loop phase at span_hi is 1.90 (plan:budget:loop_phase), and the Q current does not follow it.
- The tool's targets, supply within 10% and tuning ends within 15%: the supply is 30% over the prediction, because the tool's sum leaves out branches that the schematic has (signoff/pending, supply_prediction), and the ends lie +8.5% to +19.9% (span_lo) and -23% to -29% (span_hi) from the predicted fc times the span's factors.

**The hold devices and their level shifts.** The first wl_top runs used 0.5/80 um hold devices (MS1, MS2) from the follower study. At span_hi each must carry 8 Ib + IDC with about 0.2 V across it, and they could not: the flipped followers' f nodes fell to vss, the start-up aid lifted z2, and the channel left its state, with fc at 841 to 2474 Hz, Q near 0.1 and 36 dB of loss. Four stronger hold devices were tried with the tune and ac benches at every corner (`signoff sim` on 2026-12-21, before the level shifts, with the decks' earlier 0.1 fF node shunts and 20 us steps, so some runs did not converge):

| hold (um) | fc at span_hi (Hz) | Q at span_hi | Q at span_lo | Q at the sized fc (ac bench, wl_channel) |
|---|---|---|---|---|
| 0.5/80 | 841 to 2474 | 0.08 to 0.15 | 1.59 to 3.28 | 3.00 to 3.37 |
| 1/10 | 8911 to 13895 | 2.19 to 2.41 | 1.52 to 3.24 | 2.87 to 3.28 |
| 1/20 | 7893 to 9810 (fast did not converge) | 1.42 to 1.74 | 0.95 to 2.02 | 2.95 to 3.30 |
| 2/40 | 7711 to 9895 (fast did not converge) | 1.37 to 1.43 | 0.88 to 2.11 | 3.02 to 3.21 (fast did not converge) |
| 4/40 | 8100 to 12414 | 1.75 to 2.34 | 1.36 to 3.37 | 3.03 to 3.29 (fast did not converge) |

1/10 um kept the tuning range and the highest Q at span_hi, but Q fell at span_lo to 1.5 to 1.7. There the hold devices carry a few nanoamps, and the 1/10 um device needs only some 0.6 V of Vsg for that, so f rose close to e: at tt, section 1's MF1 kept 22 mV across it (e1 2.764 V, f1 2.741 V), where the 0.5/80 um device left it 126 mV. MF1 then left saturation, and the -Ix term's loop no longer held. A capacitor of 0.2 or 1 pF from f to e changed neither Q nor the gain at span_lo at tt (a debug run of the tune deck), so it was the followers' headroom and not their dynamics. The same device also cost section 1's least state at fast (0.39 nA against 5.2 nA) and Q at the fast hot crossings (2.2 against 3.3).

One device cannot both drop a large Vsg at a few nanoamps, which MF needs at span_lo, and carry 8 Ib + IDC with 0.2 V across it at span_hi. So each flipped follower now drives its hold device's gate through a level shift: MLS, a 1/10 um PMOS source follower from f with its bulk on vdd, fed Ib by MPS from the section's pb mirror. f then sits one Vsg of MLS below the hold device's gate, and MF keeps its Vsd at span_lo. The two level shifts add 2 Ib a section to the supply. With them, Q at span_lo is 2.96 to 3.16, section 1's least state at fast is 40.5 nA, and Q at the sized fc is 2.90 to 3.18.

**Tuning ends by hand.** The record's span is n Vt ln(144) = 0.2006 V at tt, so n Vt = 40.4 mV. On the supply bench at tt, with the 200 Mohm divider, the chains sit at 2.2936 V (span_lo), 2.3796 V (the tap's chain) and 2.4805 V (span_hi): the span shrinks to 0.187 V. The master current then runs exp(-0.0860 / 0.0404) = 0.119 and exp(0.1009 / 0.0404) = 12.2 times its value at the tap, and exp(0.187 / 0.0404) = 103 from end to end. wl_bias's bench gives 0.115 and 12.14 at tt, 105 from end to end (Bias generator, above). With fc at the tap 937 Hz (ac bench, tt), the ends by hand are 111 Hz and 11.4 kHz; wl_top gives 112 Hz and 10.6 kHz.

At the crossings, run once with `python3 benches/by_hand.py BENCH CROSSING`:

| crossing | supply at span_lo, tap, span_hi (uA) | fc at span_lo, span_hi (Hz) | Q at span_lo, span_hi | settle, ramp and zero (ms) |
|---|---|---|---|---|
| slow_cold | 0.608, 0.681, 1.548 | 96, 8978 | 2.86, 2.22 | not settled: the supply current ends the 40 ms run 47% over its operating point |
| fast_hot_3v0 | 1.286, 1.267, 2.855 | 148, 13680 | 4.46 (+2.6 dB), 1.66 | 6.4, 6.3 |
| slow_bcs | 1.142, 1.250, 2.851 | 132, 13200 | 3.24, 1.69 | 10.7, 8.4 |
| fast_wcs | 0.623, 0.690, 1.573 | 99, 9228 | 3.00, 2.18 | 19.7, 18.3 |
| fast_hot_bcs | ngspice stops in the reference's turn-on | the same | the same | not reported: from zero current Ib ends the run at 1% of its operating point, and the post script stops there |

These are runs of 2026-12-21 with the hold devices' level shifts, from `python3 benches/by_hand.py BENCH CROSSING`. At the hot crossings the block draws 1.25 to 1.27 uA at the sized fc's tap, over the 1 uA budget, where the sizing's sum (30% low, as at the corners) let the request through. Q at span_hi is 1.66 to 2.22 at every crossing, and at fast_hot_3v0 Q at span_lo rises to 4.46 with 2.6 dB of gain, as leakage into the capacitor nodes at 85 C would make it (issue 6, case 3); that cause was not isolated by a run. The block has not settled 40 ms after the ramp at slow_cold, and at fast_hot_bcs ngspice does not find the operating point on the supply and tune benches and the start from zero current does not come up within the run. None of this gates CI: the crossings are the plan's corner study (plan:study:corners), which is still open.

## Commands

    make        # netlists, layouts and signoff run signoff/channel.toml
    make test   # unit tests (tcltest and pytest), then the same signoff run; CI calls this

`make netlist`, `make layout` and `make record` build their parts alone into build/. `make char`, `make size` and `make predict` write the committed tables, record and predictions again. `make lock` copies the locked specification into signoff/ and is never run by CI.

## Tools

| tool | used for |
|---|---|
| signoff | the project's sign-off: DRC, LVS, extraction and the benches at every corner |
| tclsh 8.6 with tcltest | the tool and its tests |
| xschem | schematics and netlists |
| Magic | layouts, drawn with the kit's device generators |
| ngspice | benches |
| Python 3.11 with pytest, scipy and klayout | bench post scripts, the prediction reader, the loop-phase check and their tests, and the scipy.signal cross-check of the sizing |
| IHP SG13G2 PDK | under $PDK_ROOT, with PDK=ihp-sg13g2 |

The last line of `signoff run` is its verdict. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in signoff/pending. SIGNOFF FAIL and SIGNOFF ERROR fail CI.

Every tool and package that the request names is served on this machine, so none is replaced.

## Working on the project

The Python packages that the tests and post scripts import are installed with

    python3 -m pip install pytest==9.2.0 scipy==1.17.1 klayout==0.30.12

and xschem needs a `~/.xschem` folder. `make lock` copies the locked specification from the shared lock folder beside the checkout (the path is in the Makefile's lock target) into signoff/; CI never runs it.

- `python3 benches/by_hand.py BENCH CORNER` runs one of the channel's decks and its post script on the schematic netlists at a corner or at a crossing of char/crossings.toml, in build/hand/. signoff sim reaches a crossing only where the passives are those of a corner (`--at temp=-40`).
- One test file runs alone with `tclsh tests/tcl/size.test` or `python3 -m pytest tests/python/test_loop_phase.py`. Each file scratches in its own folder under build/, and `make test` fails if a run leaves anything changed outside build/.
- A new cell gets a schematic and symbol in xschem/, a generator in layout/ that draws it with the kit's device generators and labels its ports on metal, an entry in CELLS in the Makefile and in `cells` of signoff/channel.toml, and its plan:cell row comes out of signoff/pending.
- A new bench is a plain ngspice deck in benches/ with a title line, printing `name = value` lines, and a [[bench]] entry in signoff/channel.toml, with a post script in Python where a figure needs more than ngspice's measures. A row is a [[spec]] entry naming the bench's figure. A row that cannot be met yet is listed in signoff/pending with its figure and the reason.
- After a geometry changes, `make char size predict` characterises it again and remakes the sizing record and the predictions, which are committed. After a layout change, `make test` (or `signoff run signoff/channel.toml --only drc,lvs,pex`) extracts it, and `make nodes size predict` remakes the loop-node table that the sizing reads.
- After a change to wl_section, wl_bias or the record, `python3 benches/nodeset.py` writes benches/channel.nodeset and benches/top.nodeset again from tt, so that Newton's method starts near the block's own state.
- `bash .ci/run` on a fresh clone with an empty HOME took 1182 s on two cores (`taskset -c 0,1`) on 2026-12-21; CI must end within 60 minutes on two cores.
- A bench's figures land in build/signoff/channel/spec/table.md and values.csv. While working on one bench, `signoff run signoff/channel.toml --only spec` runs the benches alone, and `signoff sim signoff/channel.toml BENCH --corner tt` prints everything that one run prints.

## Layout of the repository

| folder | holds |
|---|---|
| bin/, tcl/ | the weakloop tool and its package |
| char/ | the characteriser's input list, crossings and tables |
| sizing/ | sizing records and their predictions |
| rules/ | the project's own layout checks in Python with KLayout (the loop-phase check) |
| xschem/ | schematics, symbols and xschemrc |
| layout/ | Magic Tcl, one cell per file, with each cell's loop nodes (.loop.toml) and the node table the check writes from it (.nodes.tsv) |
| benches/ | ngspice decks and their post scripts |
| signoff/ | channel.toml, the copied limits and the pending list |
| doc/ | design review table |
| tests/ | tcltest in tests/tcl, pytest in tests/python, inputs in tests/cases and tests/fixtures |
