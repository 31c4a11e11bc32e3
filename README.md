# weakloop-sizer

weakloop-sizer is a Tcl sizing tool and the analog block that it sizes. A request names a centre frequency, a Q and a current budget, and the tool turns it into a current-mode log-domain bandpass channel on IHP SG13G2: sg13_hv_pmos and sg13_hv_nmos in weak inversion with cap_cmim integrators. The channel is two cascaded second-order bandpass sections and a bias generator. It is drawn in xschem and Magic, extracted, and signed off at every corner of the specification. Users are audio front-end teams with a few microwatts per channel.

The first central cells are built so far:

| cell | contents |
|---|---|
| wl_quad | the four loop devices of one translinear loop, 32/2 um sg13_hv_pmos each, in common centroid with a dummy ring and a guard ring |
| wl_cap | the 5 pF cap_cmim integrating capacitor, four units in common centroid |
| wl_lpf1 | the first-order log-domain cell, loop and capacitor referred to an internal rail below vdd, with cascoded bias sources |
| wl_bias | the bias generator: current reference with its start-up branch, tuning span, exponential tuning source and mirror tree (schematic only) |

The cells read their sizes from the sizing record sizing/fc1k_q4_1u.tcl. The plan's other cells, benches, faults and views are listed in signoff/pending.

## First-order cell

wl_lpf1 is set for A = 1 and a 1 kHz corner, so it takes the record's Ib = 2 pi fc n Vt C = 1.26 nA and Ia = 2 Ib. The lpf1_ac bench drives the extracted cell with ideal bias currents and a 100 nA input bias, and compares its -3 dB frequency with A Ib / (2 pi n Vt C), where n comes from a replica loop device swept in the same deck and C from a replica capacitor at the same corner. These figures come from `signoff run signoff/channel.toml` on 2026-12-20, over the five corners on the extracted netlists:

| row | limit | least | greatest |
|---|---|---|---|
| lpf1_gain | -1 to 1 dB | 0.177 dB (fs) | 0.221 dB (slow) |
| lpf1_f3db_error | -15 to 15 % | -8.6 % (fast) | -7.1 % (slow) |
| lpf1_headroom | at least 0 V | 0.393 V (slow) | 0.475 V (fast) |

The corner sits low because gate and wiring capacitance add to C. On the schematic the error is about -5 %, mostly the output device's gate capacitance that the diode-connected level shifter charges from the capacitor node. The extracted wiring adds about 2.5 points, most of it inside wl_quad. Magic's IHP extraction carries no n-well capacitance, so the two source wells on node z (about 157 um2) are missing from these figures.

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

## Bias generator

wl_bias makes every bias current of the channel from one weak-inversion beta multiplier. Its NMOS pair has the bulks on vss, so the reference runs at Vt ln(8) / R with R the record's 0.5/2050 um rppd. A span of stacked bulk-at-source PMOS diodes gives two pins, span_lo and span_hi, whose difference is n Vt ln(144). The user's tuning input taps that span. A pair of bulk-at-source PMOS devices multiplies the master current by exp((V(tune) - V(tap)) / (n Vt)), where the tap is a third diode chain at 2 x 5 units, and the tuned master feeds the Q-path banks. The cell is drawn on its schematic only, and its sizes come from the record (`tree_units`, `master_div`, `tail_div`, `span_div`, `span_upper`, `span_lower`, `tap_upper`, `tap_lower`, `divider_min` and the values derived from them).

| block | devices | current at tt |
|---|---|---|
| reference | NMOS diode 8 x 6/2 um and 64 x 6/2 um with a cascode, rppd 0.5/2050 um, PMOS self-cascode mirror 4 x (8/4 + 8/2) um a side | 2 x 52.4 nA |
| cascode biases | two stacked NMOS diodes 2/8 um fed from the PMOS gate; two stacked PMOS diodes 4/4 um fed from the NMOS gate | 4.3 and 5.7 nA |
| start-up | 16 PMOS 0.5/50 um in four diode levels, a 6/2 um NMOS that holds the start node low once the reference runs, two 2/2 um NMOS that pull the gates and the NMOS cascode bias | 1.8 nA |
| span | three chains of two stacked bulk-at-source PMOS diodes, unit 28/3.5 um: 1 and 1 (span_lo), 12 and 12 (span_hi), 2 and 5 (the sized fc's tap), each sunk by a cascoded copy of the reference | 3 x 13 nA |
| tuning source | PMOS pair 24/6 um in one well on the tail node, tail i_ref / 2 from the reference's mirror, a 4/4 um NMOS shunt on the tail driven by the tune-side drain, im = i_ref / 32 sunk from that drain by 2 x 6/2 um units eight in series, 0.6 pF cap_cmim on the drain | 26 nA |
| tuned banks | NMOS 22/25 um unit (record qpath_n) for the master diode, the flip to the PMOS bank and the iq1 and iq2 outputs, each scaled in width; PMOS 20/20 um (record qpath_p) for the eight Ib outputs; 4 um cascodes on every output | Ib = 1.30 nA an output |
| untuned outputs | NMOS 6/2 um units copied from the reference, scaled in width and count: 32, 25.3, 6.7 and 6.7 units, with cascodes | iin1 211, idc1 167, iin2 and idc2 44 nA |

The outputs are one pin per record current: ib1a to ib1d and ib2a to ib2d (an integrator and its dependent source, four a section) are sourced by the PMOS bank into the channel's NMOS diodes, and iq1, iq2, iin1, idc1, iin2 and idc2 are drawn from the channel's PMOS diodes, as wl_lpf1 takes ib and ia. The pin list will be matched to wl_channel's when that exists.

The sized fc sits at ln(10) / ln(144) = 0.463 of the span, so Ib runs from a tenth to 14.4 times the sized Ib. That covers 780 Hz to 8 kHz at the slow corner and 1300 Hz to 200 Hz at the fast one. A PMOS diode and its chain are a few megohms, so the divider loads the span. **The divider across span_lo and span_hi must be at least 200 Mohm.** It then draws about 1 nA, a thirteenth of the current that each end's chain carries, the span shrinks by 5% and the tap of the sized fc moves by 0.6 mV (Ib 1.4% high). The span is sized with that divider connected, and every bench that uses tune connects it. At 100 Mohm the span shrinks by 10% and fast_hot_bcs loses its margin at span_lo. Dividers up to 2 Gohm were simulated, and above some 10 Gohm the gate leakage of the tune side moves the tap.

ngspice does not find this operating point by Newton iteration with gmin and source stepping at every corner, so the benches take each operating point as the end of an 80 ms transient from all nodes at zero (`optran 0 0 0 20u 80m 0`). The 20 us step holds at every corner and crossing where 50 us and 100 us each failed somewhere. The span_lo point needs most of the 80 ms, because its tuned nodes charge the Q-path gates at a tenth of Ib.

From `signoff run signoff/channel.toml` on the schematic (benches bias and startup; the end frequencies scale the corner's predicted fc by the master current):

| corner | reference (nA) | span_lo, span_hi (V) | Ib at span_lo, span_hi (x sized) | fc at the ends (Hz) | start-up branch (nA) | settle, ramp and zero (ms) |
|---|---|---|---|---|---|---|
| tt | 52.4 (+1.4%) | 2.294, 2.480 | 0.115, 12.16 | 118, 12460 | 1.77 | 4.4, 2.7 |
| slow | 56.2 (+1.4%) | 2.417, 2.647 | 0.125, 11.93 | 101, 9690 | 1.75 | 3.9, 2.3 |
| fast | 45.7 (+1.5%) | 2.175, 2.316 | 0.112, 12.30 | 147, 16070 | 1.91 | 4.8, 3.4 |
| sf | 52.4 (+1.4%) | 2.342, 2.528 | 0.115, 12.17 | 119, 12520 | 2.22 | 4.3, 2.7 |
| fs | 52.4 (+1.4%) | 2.245, 2.433 | 0.115, 12.14 | 118, 12400 | 1.39 | 4.4, 2.7 |

At the crossings, run once by hand with the same decks, fc at the ends comes to 99 and 10310 Hz (slow_cold), 161 and 14970 Hz (fast_hot_3v0), 145 and 14710 Hz (slow_bcs), 102 and 10620 Hz (fast_wcs) and 178 and 14890 Hz (fast_hot_bcs). The start-up branch draws 0.48 to 3.6 nA (fast_hot_bcs), and the cell settles within 6.5 ms (slow_cold). At fast_hot_bcs the low end keeps 11% of margin, because about 50 pA of junction leakage into the tuned master at 85 C lifts Ib at span_lo by a quarter.

The supply at the top of the tuning range does not hold. Every Ib and Q copy follows the tuning input, so at span_hi they run 12 times the sized Ib. The generator itself draws 194 nA at tt and 324 nA at span_hi, and 208 and 348 nA at slow. With the record's channel branches (504 nA of signal path and 22.8 nA of Ib and Q copies at tt) the block comes to about 0.72 uA at the sized fc and 1.0 to 1.1 uA at span_hi at tt, and 0.77 uA and 1.06 to 1.19 uA at slow. The spread is whether the channel's 14 Ib copies include the eight Ib outputs of wl_bias. The own row supply_span_hi holds that figure, and benches/supply.sp prints it once wl_top exists. The supply and tune decks are written for wl_top (wl_bias with wl_channel) and stay out of channel.toml until wl_channel exists. Their wl_top pins are taken in the order of the plan's ports table, iin iout span_lo span_hi tune vdd vss, and must follow wl_top.sym.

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
