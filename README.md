# weakloop-sizer

weakloop-sizer is a Tcl sizing tool and the analog block that it sizes. A request names a centre frequency, a Q and a current budget, and the tool turns it into a current-mode log-domain bandpass channel on IHP SG13G2: sg13_hv_pmos and sg13_hv_nmos in weak inversion with cap_cmim integrators. The channel is two cascaded second-order bandpass sections and a bias generator. It is drawn in xschem and Magic, extracted, and signed off at every corner of the specification. Users are audio front-end teams with a few microwatts per channel.

The first central cells are built so far:

| cell | contents |
|---|---|
| wl_quad | the four loop devices of one translinear loop, 32/2 um sg13_hv_pmos each, in common centroid with a dummy ring and a guard ring |
| wl_cap | the 5 pF cap_cmim integrating capacitor, four units in common centroid |
| wl_lpf1 | the first-order log-domain cell, loop and capacitor referred to an internal rail below vdd, with cascoded bias sources |

The channel itself is drawn so far as schematics only, with no layout:

| cell | contents |
|---|---|
| wl_section | one constant-Q bandpass section: lossy and lossless integrators, both feedback terms, Q current source, Ib sink and its own input DC bias |
| wl_section_q4, wl_section_q1 | wl_section as section 1 (Q 3.80) and section 2 (Q 0.90); their currents come in on their pins |
| wl_mirror | the 24:7 cascoded NMOS mirror between the sections, with end dummies |
| wl_channel | section 1, the mirror and section 2, whose output device drives iout |

The cells read their sizes from the sizing record sizing/fc1k_q4_1u.tcl. The plan's other cells, benches, faults and views are listed in signoff/pending.

## First-order cell

wl_lpf1 is set for A = 1 and a 1 kHz corner, so it takes the record's Ib = 2 pi fc n Vt C = 1.26 nA and Ia = 2 Ib. The lpf1_ac bench drives the extracted cell with ideal bias currents and a 100 nA input bias, and compares its -3 dB frequency with A Ib / (2 pi n Vt C), where n comes from a replica loop device swept in the same deck and C from a replica capacitor at the same corner. These figures come from `signoff run signoff/channel.toml` on 2026-12-20, over the five corners on the extracted netlists:

| row | limit | least | greatest |
|---|---|---|---|
| lpf1_gain | -1 to 1 dB | 0.177 dB (fs) | 0.221 dB (slow) |
| lpf1_f3db_error | -15 to 15 % | -8.6 % (fast) | -7.1 % (slow) |
| lpf1_headroom | at least 0 V | 0.393 V (slow) | 0.475 V (fast) |

The corner sits low because gate and wiring capacitance add to C. On the schematic the error is about -5 %, mostly the output device's gate capacitance that the diode-connected level shifter charges from the capacitor node. The extracted wiring adds about 2.5 points, most of it inside wl_quad. Magic's IHP extraction carries no n-well capacitance, so the two source wells on node z (about 157 um2) are missing from these figures.

## Channel

Each section follows the constant-Q section of the thesis chapter (Current-Mode Filterbank Frontend, section 3.8), built from PMOS first-order cells as wl_lpf1 draws them, with every loop device 32/2 um and its bulk at its own source. We use the chapter's simplification of Figure 3.9. The lossless integrator's follower MB2 takes its gate from the lossy integrator's level-shifter node g1, so Ix never flows as a current. Both feedback terms are written in the lossless follower's current Iy = Iout Ib / Ix, and the lossless cell needs no level shifter and no matched source and sink of its own. Both integrators and their capacitors are referred to the section's rail r.

A negative term at an integrator's input must be injected into its capacitor node, so the injecting device's source has to sit above that node. Each term therefore has a flipped follower: MF carries a fixed current with its gate on the capacitor node, so its source node e follows that node one Vsg higher, and MS, a weak PMOS from vdd, holds MF's current. ME, with its source on e and its drain on the capacitor node, closes the four-transistor loop.

| term | devices | loop | injected current |
|---|---|---|---|
| -Ix into z1 | MF1 (Ib), ME1 (gate z2), MS1 | MF1, MC1 against ME1, MB2 | Ib^2 / Iy = Ix Ib / Iout |
| -IDC into z2 | MH (diode from r, IDC/8), MJ (Ib), MF2 (8 Ib), ME2 (gate hp), MS2 | MH, MF2, MB2 against MJ, ME2, MD | IDC Iy / Iout = IDC Ib / Ix |

Section 1's devices and currents at tt with the record's biases (section 2's in brackets where they differ):

| device | role | nets (source, gate, drain) | current |
|---|---|---|---|
| Mrail | internal rail, rail geometry 20/1 | vdd, r, r | 390 nA (140 nA) |
| MA | input diode | r, iin, iin | iin1 206.7 nA (iin2 + ratio idc1 = 90.8 nA) and signal |
| MB | lossy follower, behind the follower cascode | z1, iin, fd1 | Iin Ib / Iout, 1.6 nA |
| MC | level shifter | z1, g1, g1 | Ib 1.27 nA |
| MD | output device | r, g1, iout | idc1 163.6 nA (idc2 43.0 nA) and signal |
| MB2 | lossless follower, behind the follower cascode | z2, g1, fd2 | Iy = Iout Ib / Ix, 1.7 nA |
| MF1, ME1 | flipped follower of the -Ix term | e1, z1, f1 and e1, z2, z1 | Ib and Ib^2 / Iy |
| MH, MJ | IDC reference | r, h, h and hp, h, vss | idc1 / 8 = 20.5 nA (5.4 nA) and Ib |
| MF2, ME2 | flipped follower of the -IDC term | e2, z2, f2 and e2, hp, z2 | 8 Ib and IDC Iy / Iout |
| MQ, MQc | Q current into z1, Q-path PMOS 20/20 under a 16/4 cascode | vdd, iq, z1 | iq1 1.95 nA (iq2 3.02 nA) |
| MG, MGc | Ib sink at g1, Q-path NMOS 22/25 under a 16/4 cascode | vss, ib, g1 | Ib |
| MI, MIc | input DC bias at iin, 16 times the ibias pin | vss, ibias, iin | iin1 (iin2) |
| MS1, MS2 | weak regulators of the flipped followers, 0.5/80 | vdd, f1 or f2, e1 or e2 | Ib + Ix', 8 Ib + I'DC |
| ML1, ML2 | limiters, 32 Ib each under a cascode | vdd, pb, s1 or s2 | off in operation |
| MSK, MSU, MSP | start-up aid of z2 | see below | off in operation |

Each follower sits behind a 128/0.5 um PMOS cascode with its gate on the follower's gate and its well on the follower's drain, lifted above vss by two diode-connected 1/10 um NMOS. Every source and sink is a self-cascode from the record's geometries. Both capacitors are wl_cap (5 pF) from the capacitor node to r.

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

The ac bench prints the peak of |Iout/Iin|, Q from the half-power points and the gain at the peak, and compares fc with the tool's prediction for the run's corner and with the requested 1 kHz. From `signoff run signoff/channel.toml` on 2026-12-20, on the schematic:

| corner | fc (Hz) | predicted | fc error | Q | predicted | Q error | gain (dB) |
|---|---|---|---|---|---|---|---|
| tt | 932.8 | 1000 | -6.7 % | 3.08 | 4.00 | -23 % | -2.1 |
| slow | 734.1 | 777.5 | -5.6 % | 2.95 | 3.73 | -21 % | -2.8 |
| fast | 1199.9 | 1297.4 | -7.5 % | 3.28 | 4.37 | -25 % | -1.2 |
| sf | 936.7 | 1004.7 | -6.8 % | 3.10 | 4.03 | -23 % | -2.0 |
| fs | 929.1 | 995.3 | -6.7 % | 3.06 | 3.97 | -23 % | -2.2 |

fc_error holds everywhere, and the q row misses at slow. Two terms are missing from the prediction:

- The level-shifter node g1 carries the gates of the output device, the lossless follower and its cascode, about 330 fF, which the level shifter charges from z1, and z2 carries ME1's and MB2's gates. They add about 0.33 pF and 0.2 pF to the two integrators' C, which lowers fc by about 5 %. The first-order cell's prediction divides its corner by 1 + phi for this, the channel's does not.
- iq1 and iq2 add the loop phase of the extracted wl_lpf1 (phi = 0.268), mostly routing of the first wl_quad that the schematic does not carry. Measured alone at tt, section 1 gives Q = 2.83 and section 2 gives Q = 0.88, which puts the schematic's own phi near 0.18 and 0.24, so both sections are damped more than the prediction assumes.

The crossings of char/crossings.toml come from `python3 benches/by_hand.py ac CROSSING`, which runs a bench's deck and post script on the schematic netlists with the crossing's models, in build/hand/:

| crossing | fc (Hz) | predicted | fc error | Q | predicted | Q error | gain (dB) |
|---|---|---|---|---|---|---|---|
| slow_cold | 804.5 | 854.8 | -5.9 % | 2.93 | 3.56 | -18 % | -2.8 |
| fast_hot_3v0 | 1091.8 | 1179.5 | -7.4 % | 3.31 | 4.74 | -30 % | -1.2 |
| slow_bcs | 1074.6 | 1159.0 | -7.3 % | 3.19 | 4.56 | -30 % | -1.7 |
| fast_wcs | 821.0 | 871.2 | -5.8 % | 3.03 | 3.63 | -17 % | -2.4 |
| fast_hot_bcs | 1096.1 | 1179.5 | -7.1 % | 3.39 | 4.74 | -28 % | -0.8 |

The class_a bench drives 1.2 times the 30 nA target peak at the channel's peak and prints the least input, output and lossless state current of each section over the last 20 ms. The lossless state is Ix = Iout Ib / Iy. The least states at the corners are 19.1 and 5.5 nA (tt), 29.5 and 8.3 nA (slow), 7.9 and 2.9 nA (fast), 18.0 and 5.3 nA (sf) and 20.1 and 5.7 nA (fs), from the same signoff run. They stay positive, but well under the 20 % of their DC values that the sizing intends, because the lossy integrator's Ia includes phi. Ix's DC value is then Iin - (1/Q + phi) IDC and not Iin - IDC/Q, 119.8 nA against 163.6 nA in section 1 and 31.5 nA against 43.0 nA in section 2. At the crossings (`python3 benches/by_hand.py class_a CROSSING`) the least states are 3.9 and 1.9 nA (slow_cold), 42.4 and 10.5 nA (fast_hot_3v0), 48.3 and 11.9 nA (slow_bcs), 3.3 and 1.7 nA (fast_wcs) and 36.8 and 9.3 nA (fast_hot_bcs).

## Characterisation

`bin/weakloop characterise` sweeps the gate of every geometry in char/devices.txt in ngspice at the five corners of the specification and the five crossings in char/crossings.toml, and writes one table for each geometry in char/. Each device is wired as the channel wires it, with the loop PMOS bulk at its source and mirror devices' bulk on their rail. A row gives I0 and n of I = I0 exp(Vgs/(n Vt)) fitted over two decades from 100 times the current at Vgs = 0, n at 1 nA and at 100 nA, the currents where the fit departs by 10%, the current at Vgs = 0, the junction leakage into the drain at the operating Vds, and the gate capacitance at 1 nA. Where the local slope factor at 1 nA or 100 nA exceeds the fitted n by more than 15%, about an inversion coefficient of 0.17 in the EKV model, the cell reads not_wi instead of a number, so a reader that needs it stops and names it. In the committed tables this marks n at 100 nA of the mirror, cascode PMOS, budget and Q-path geometries at every corner. The reference resistor (rppd, 4100 squares) has a table of its own, and so has the n-well, with its capacitance and its leakage to the substrate per um2 and per um of edge at 2.6 V reverse bias. A log that is cut short, that reports an error, or whose sweep does not hold the rows that it states and the deck asks for is refused, naming its corner. Runs are spread over one worker per core, each in its own folder under build/char.

The loop device (32/2 um in two units, Vsd 1 V for the sweep, 2.5 V for the leakage) gives, from `bin/weakloop characterise` on 2026-12-20:

| corner | n fitted | n at 1 nA | n at 100 nA | current at Vgs = 0 | drain leakage |
|---|---|---|---|---|---|
| tt | 1.575 | 1.553 | 1.605 | 0.14 pA | 0.40 pA |
| slow (ss, 85 C) | 1.609 | 1.636 | 1.647 | 8.0 pA | 6.4 pA |
| fast (ff, -40 C) | 1.536 | 1.492 | 1.580 | 0.0014 pA | 3.5 pA |
| sf | 1.563 | 1.546 | 1.596 | 0.24 pA | 2.4 pA |
| fs | 1.588 | 1.561 | 1.614 | 0.090 pA | 0.038 pA |
| ss, -40 C | 1.568 | 1.521 | 1.616 | 0.0010 pA | 0.00003 pA |
| ff, 85 C (3.0 V and 3.3 V) | 1.587 | 1.608 | 1.613 | 30 pA | 53 pA |

At ff and 85 C the drain leakage at 2.5 V is far above the 3 pA that the plan allows into a capacitor node, so the channel's loop devices must run at a much lower Vsd there. At -40 C the slope factor changes enough between 0.1 pA and 1 nA that the fit departs by 10% at 0.8 nA, so the sizing takes n at the current where a device runs.

Two leakages reach the capacitor node z: the drain junction of the follower loop device, which its cascode will hold near Vsd 0.3 V (char/follower_p16x2m2.tsv, a placeholder until the cascode is sized), and the n-well to substrate junction of every source well on z (char/nwell.tsv). The kit's ddnwpsub card has no process corner, so the well leakage follows temperature alone:

| corner | follower at 0.3 V | n-well per um2 | n-well per um of edge | four unit wells (7.32 x 10.72 um) |
|---|---|---|---|---|
| tt | 0.0028 pA | 0.0041 fA | 0.021 fA | 0.0043 pA |
| slow (ss, 85 C) | 1.19 pA | 10.0 fA | 56.1 fA | 11.2 pA |
| ff, 85 C, 3.3 V | 1.38 pA | 10.0 fA | 56.1 fA | 11.2 pA |

At 85 C the four wells alone leak almost four times the 3 pA that the plan allows into a capacitor node, 72% of it at the well edge. Their area term alone is 3.1 pA, so merging them into one well would not bring z within the plan.

## Sizing and predictions

`bin/weakloop size fc=1k q=4 budget=1u` writes the sizing record sizing/fc1k_q4_1u.tcl, and `bin/weakloop predict sizing/fc1k_q4_1u.tcl` writes the channel's figures at every corner and crossing beside it, in sizing/fc1k_q4_1u.predict.tsv. Both commands are also procs of the weakloop package in xschem and Magic. The record is Tcl that the schematics, the layout generators and the benches read through the array ::wl, so a size is written in one place only.

The sizing takes n and the gate capacitance of the loop device at 1 nA, the integrating capacitor and the reference resistor from the characterisation at tt, and works as follows.

- Each integrator's Ib is 2 pi fc n Vt C. The thesis chapter's (3.38), fc = 2 pi omega = 1/tau, is not used, because it would put fc off by 2 pi.
- Section 2's Q is 0.9, or half the request below Q = 1.8, and section 1's Q is solved so that the product of the two sections has the requested Q. For Q = 4, section 1's Q is 3.80.
- Section 1's input weight is one, so its gain at fc is its Q. The mirror between the sections scales by 1/(Q1 Q2) for unity gain at fc, and each section gets its own input DC bias.
- Every state keeps 20% of its DC value at a 30 nA peak input, at the corner where the PTAT tree (Vt ln K / R) runs lowest. A sizing that cannot is refused, naming the state.
- The lossy integrator takes (1 + 1/Q + sum of phi) Ib. The loop phase counts the gate capacitance of two loop devices on each of four nodes a section, the n-well of one loop device on two of them, and 10 fF of routing a node, which is an estimate until the layout exists.
- The supply is summed from the record's branches and the bias generator and scaled to each corner by Vt / R. A sizing over the budget at any corner of the specification is refused.

The predictions use only each corner's characterisation, its capacitor and resistor and these equations, and are keyed by process, temperature, supply and passives. benches/prediction.py reads them for bench post scripts. From `bin/weakloop predict sizing/fc1k_q4_1u.tcl` on 2026-12-20:

| corner | fc (Hz) | Q | gain at fc (dB) | supply (uA) |
|---|---|---|---|---|
| tt | 1000 | 4.00 | 0.00 | 0.661 |
| slow (ss, 85 C) | 776 | 3.81 | -0.56 | 0.708 |
| fast (ff, -40 C) | 1298 | 4.26 | 0.71 | 0.576 |
| sf | 1005 | 4.03 | 0.08 | 0.661 |
| fs | 995 | 3.97 | -0.07 | 0.661 |

The loop phase does not meet the plan's budget. Q times the sum of phi at the bcs capacitor comes to 0.93 against 0.1, because each level-shifter node carries two 32/2 loop gates of 111 fF at Ib. The Q current centres the design at tt, but Q then moves with the capacitor corner, as the fast corner shows. This stands in signoff/pending.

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

    python3 -m pip install pytest==9.2.0 scipy==1.17.1

and xschem needs a `~/.xschem` folder. `make lock` copies the locked specification from the shared lock folder beside the checkout (the path is in the Makefile's lock target) into signoff/; CI never runs it.

- `python3 benches/by_hand.py BENCH CORNER` runs one of the channel's decks and its post script on the schematic netlists at a corner or at a crossing of char/crossings.toml, in build/hand/. signoff sim reaches a crossing only where the passives are those of a corner (`--at temp=-40`).
- One test file runs alone with `tclsh tests/tcl/size.test` or `python3 -m pytest tests/python/test_loop_phase.py`. Each file scratches in its own folder under build/, and `make test` fails if a run leaves anything changed outside build/.
- A new cell gets a schematic and symbol in xschem/, a generator in layout/ that draws it with the kit's device generators and labels its ports on metal, an entry in CELLS in the Makefile and in `cells` of signoff/channel.toml, and its plan:cell row comes out of signoff/pending.
- A new bench is a plain ngspice deck in benches/ with a title line, printing `name = value` lines, and a [[bench]] entry in signoff/channel.toml, with a post script in Python where a figure needs more than ngspice's measures. A row is a [[spec]] entry naming the bench's figure. A row that cannot be met yet is listed in signoff/pending with its figure and the reason.
- After a geometry changes, `make char size predict` characterises it again and remakes the sizing record and the predictions, which are committed. After a layout change, `make test` (or `signoff run signoff/channel.toml --only drc,lvs,pex`) extracts it, and `make nodes size predict` remakes the loop-node table that the sizing reads.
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
