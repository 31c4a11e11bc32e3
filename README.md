# weakloop-sizer

weakloop-sizer is a Tcl sizing tool and the analog block that it sizes. A request names a centre frequency, a Q and a current budget, and the tool turns it into a current-mode log-domain bandpass channel on IHP SG13G2: sg13_hv_pmos and sg13_hv_nmos in weak inversion with cap_cmim integrators. The channel is two cascaded second-order bandpass sections and a bias generator. It is drawn in xschem and Magic, extracted, and signed off at every corner of the specification. Users are audio front-end teams with a few microwatts per channel.

The first central cells are built so far:

| cell | contents |
|---|---|
| wl_quad | the four loop devices of one translinear loop, 32/2 um sg13_hv_pmos each, in common centroid with a dummy ring and a guard ring; its pins are the loop's nets r, iin, z, g3, fd and iout, and each source column has one well |
| wl_cap | the 5 pF cap_cmim integrating capacitor, four units in common centroid |
| wl_lpf1 | the first-order log-domain cell, loop and capacitor referred to an internal rail below vdd, with self-cascoded bias sources and a cascode under the follower's drain |

The cells read their sizes from the sizing record sizing/fc1k_q4_1u.tcl. The plan's other cells, benches, faults and views are listed in signoff/pending.

## First-order cell

wl_lpf1 is set for A = 1 and a 1 kHz corner, so it takes the record's Ib = 2 pi fc n Vt C = 2.54 nA and Ia = 2 Ib. The lpf1_ac bench drives the extracted cell with ideal bias currents and a 100 nA input bias, and compares its -3 dB frequency with A Ib / (2 pi n Vt C), where n comes from a replica loop device swept in the same deck and C from a replica capacitor at the same corner.

The follower loop device (source z, gate iin) drains into a cascode (design review R13): a 128/0.5 um sg13_hv_pmos in 16 fingers with its gate on iin and its well on its own source yf, whose drain two diode-connected 1/10 um sg13_hv_nmos lift clear of vss. The follower's Vsd is then the difference of two weak-inversion Vsg at one current, so yf follows z, no bias branch is added and the drain junction on z's well sits at about 0.12 V instead of 2.5 V. The bench prints V(z) - V(yf), and two rows hold it between 4 Vt at the corner's temperature and 0.5 V. The Vsd stays between 119 and 128 mV over the corners, so in units of Vt it falls as the corner warms: 4.77 Vt at tt, 4.06 Vt at slow (85 C), 2 mV above that row's limit.

These figures come from `make test` on 2026-12-20, over the five corners on the extracted netlists:

| row | limit | least | greatest |
|---|---|---|---|
| lpf1_gain | -1 to 1 dB | 0.161 dB (slow) | 0.386 dB (fast) |
| lpf1_f3db_error | -15 to 15 % | -8.5 % (fast) | -5.9 % (slow) |
| lpf1_f3db_prediction | -5 to 5 % | -1.46 % (fast) | 0.27 % (slow) |
| lpf1_headroom | at least 0 V | 0.356 V (slow) | 0.453 V (fast) |
| lpf1_follower_vsd | at most 0.5 V | 0.119 V (fs) | 0.128 V (sf) |
| lpf1_follower_saturation | at least 0 V | 0.002 V (slow) | 0.042 V (fast) |

Over 40 mismatch samples at tt on the extracted cell (`signoff sim signoff/channel.toml lpf1_ac --corner tt --samples 40`) the -3 dB frequency has a mean of 938 Hz and a sigma of 18.7 Hz, 1.99 %, against the record's lpf1_sigma_f3db of 2.10 %.

The corner sits low because gate and wiring capacitance add to C; the tool's prediction counts the drawn loop nodes and lands within 1.5 %. The cell is 102.5 x 238.8 um. The bias devices stand in two rings below the loop, the Ia pair on the left and the Ib pair on the right, each a diode column and an output column with the cascode above the mirror. A tap between the two mirrors of each pair keeps the 20/20 Ia sources within the latch-up rule's 20 um of a tie and gives both mirrors of a pair the same surroundings. The rail diode lies over the Ia cascodes and the lifts over the Ib cascodes. The follower cascode stands turned in its own ringed well west of the loop, its middle finger's gate contact on the loop's iin track, and yf runs over the loop to its fd riser. The loop stands with its g3 riser straight over the Ib output column, and z, r and y2 step across on metal3 under it.

The loop-phase check counts 43.6 fF on z and 35.1 fF on g3 to nets that do not follow them. Of z's, 19.9 fF is the follower's own gate over its well, which the kit's extraction rules count as poly to well, 14.8 fF the capacitor's top plate to the substrate and 4.4 fF the Ia output cascode's own strips to its gate and source. Of g3's, 20.7 fF is the output device's gate over its well and 4.4 fF the Ib output cascode's own strips. That leaves 4.5 fF of wiring on z and 9.9 fF on g3, 9.1 fF of the latter inside wl_quad. Magic carries no n-well capacitance, so z's wells (576 um2 and 187 um of edge, about 73 fF at tt from char/nwell.tsv) are missing from the extracted figures; the check adds them.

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

Two leakages reach the capacitor node z: the drain junction of the follower loop device, which its cascode now holds near Vsd 0.12 V (the check still reads char/follower_p16x2m2.tsv, a placeholder at 0.3 V), and the n-well to substrate junction of every source well on z (char/nwell.tsv). The kit's ddnwpsub card has no process corner, so the well leakage follows temperature alone:

| corner | follower at 0.3 V | n-well per um2 | n-well per um of edge | four unit wells (7.32 x 10.72 um) |
|---|---|---|---|---|
| tt | 0.0028 pA | 0.0041 fA | 0.021 fA | 0.0043 pA |
| slow (ss, 85 C) | 1.19 pA | 10.0 fA | 56.1 fA | 11.2 pA |
| ff, 85 C, 3.3 V | 1.38 pA | 10.0 fA | 56.1 fA | 11.2 pA |

At 85 C the four wells alone leak almost four times the 3 pA that the plan allows into a capacitor node, 72% of it at the well edge. Their area term alone is 3.1 pA, so merging them into one well would not bring z within the plan.

## Sizing and predictions

`bin/weakloop size fc=1k q=4 budget=1u` writes the sizing record sizing/fc1k_q4_1u.tcl, and `bin/weakloop predict sizing/fc1k_q4_1u.tcl` writes the channel's figures at every corner and crossing beside it, in sizing/fc1k_q4_1u.predict.tsv. Both commands are also procs of the weakloop package in xschem and Magic. The record is Tcl that the schematics, the layout generators and the benches read through the array ::wl, so a size is written in one place only.

The sizing takes n and the gate capacitance of the loop device at 1 nA, the integrating capacitor and the reference resistor from the characterisation at tt, and works as follows.

- Each integrator's Ib is 2 pi fc n Vt C. The thesis chapter's (3.38) (Current-Mode Filterbank Frontend, section 3.8), fc = 2 pi omega = 1/tau, is not used, because it would put fc off by 2 pi.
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
